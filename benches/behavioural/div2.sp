.subckt div2 clk_p clk_n out_p out_n hold iref divider_on vcc vdd vss
* toggles on the rising edge of clk, hold forces out low

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* INPUTS
Bclk clk_d 0 V='v(clk_p,clk_n)'
Bhold hold_d 0 V='v(hold,vss)-0.5*v(vdd,vss)'
Ain [clk_d hold_d] [clk hold_q] cmp

* TOGGLE
Aq qn clk NULL hold_q q qn toggle
Aout [q] [q_a] dac

* OUTPUT
Bp out_p vss V='v(vcc,vss)-0.3+0.3*v(q_a)'
Bn out_n vss V='v(vcc,vss)-0.3*v(q_a)'
Bsupply vcc vss I='2.4m*0.5*(1+tanh((v(divider_on,vss)-0.5*v(vdd,vss))/0.03))'

.model cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model toggle d_dff(clk_delay=25p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.ends div2
