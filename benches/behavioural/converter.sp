.subckt converter clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref standby vcc vdd vss
* EARLY and INWIN are retimed on the falling edge of CLKIN

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* INPUTS
Bclkin clkin_d 0 V='v(clkin_p,clkin_n)'
Bearly early_d 0 V='v(early_p,early_n)'
Binwin inwin_d 0 V='v(inwin_p,inwin_n)'
Brst rst_d 0 V='v(rst_n,vss)-0.5*v(vdd,vss)'
Ain [clkin_d rst_d] [clkin rst_q] cmp
Abits [early_d inwin_d] [early inwin] bits
Aclkinb clkin clkin_b inv
Arstb rst_q reset inv

* DIVIDE BY FOUR
Ahalf half_b clkin NULL reset half half_b flop
Aquarter quarter_b half NULL reset quarter quarter_b flop

* RETIMING
Aearly early clkin_b NULL NULL early_r early_rb flop
Ainwin inwin clkin_b NULL NULL inwin_r inwin_rb flop
Aout [quarter early_r inwin_r] [clk_a early_a inwin_a] dac

* OUTPUTS
Bclk clk vss V='v(vdd,vss)*v(clk_a)'
Bearlyq early_q vss V='v(vdd,vss)*v(early_a)'
Binwinq inwin_q vss V='v(vdd,vss)*v(inwin_a)'
Isupply vcc vss 1.2m
Ilogic vdd vss 0.2m

.model cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* a band around zero, because a detector output resting near zero makes the event loop oscillate
.model bits adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.ends converter
