.subckt pdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on boost_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref itail vload vcc vdd vss
* no dummy MUX delay and no MISSED flag, the samplers are ideal

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* INPUTS
Bclkin clkin_d 0 V='v(clkin_p,clkin_n)'
Bclkout clkout_d 0 V='v(clkout_p,clkout_n)'
Bsel sel_d 0 V='v(sel_p,sel_n)'
Bdivn divn_d 0 V='v(divn_p,divn_n)'
Bswap swap_d 0 V='v(swap_h,swap_hb)'
Ain [clkin_d clkout_d sel_d divn_d swap_d] [clkin clkout sel divn swap] cmp

* WINDOW
Awin [clkin clkout divn] win nor
Awina [win] [win_a] dac

* DETECTOR
* The arm and both flip-flops are analog latches (0 to 1 V), so the set instants are exact
* crossings of CLKIN and CLKOUT and carry no time-step jitter. The reset rises 30 ps after both
* outputs are set and holds until all three latches have cleared. It is also forced for the first
* 50 ps so that the operating point starts every latch at 0.
Bclear clear 0 V='max(0.5*(1+tanh((v(reset)-0.5)/0.05)),time<50p ? 1 : 0)'
Barm vss arm I='1m*((1-v(clear))*max(v(win_a),0.5*(1+tanh((v(arm)-0.5)/0.05)))-v(arm))'
Bup vss up_a I='1m*((1-v(clear))
+ *max(v(arm)*0.5*(1+tanh(v(clkin_p,clkin_n)/0.02)),0.5*(1+tanh((v(up_a)-0.5)/0.05)))-v(up_a))'
Bdn1 vss dn1_a I='1m*((1-v(clear))
+ *max(v(arm)*0.5*(1+tanh(v(clkout_p,clkout_n)/0.02)),0.5*(1+tanh((v(dn1_a)-0.5)/0.05)))-v(dn1_a))'
Bboth vss both I='(v(up_a)*v(dn1_a)-v(both))*(v(up_a)*v(dn1_a)>v(both) ? 0.233m : 2m)'
Breset vss reset I='1m*(max(0.5*(1+tanh((v(both)-0.5)/0.05)),
+ 0.5*(1+tanh((v(reset)-0.5)/0.05))*max(v(up_a),max(v(dn1_a),v(arm))))-v(reset))'
Carm arm vss 3f
Cup up_a vss 3f
Cdn1 dn1_a vss 3f
Cboth both vss 10f
Creset reset vss 3f

* DN2 DEAD ZONE
* The delayed copy charges slowly and discharges fast, so DN2 is the part of DN1 beyond 55 ps.
Bdead vss dead I='(v(dn1_a)-v(dead))*(v(dn1_a)>v(dead) ? 0.127m : 2m)'
Cdead dead vss 10f
Bdn2 dn2_a 0 V='v(dn1_a)*0.5*(1+tanh((v(dead)-0.5)/0.02))*0.5*(1+tanh((v(boost_on,vss)-0.5*v(vdd,vss))/0.03))'

* SAMPLERS
Aseen [sel clkout] seen and
Aseen_late seen seen_late buffer20
Aclkin_late clkin clkin_late buffer20
Acentre seen clkin NULL NULL centre centre_b sampler
Aearly_side seen_late clkin NULL NULL before before_b sampler
Alate_side seen clkin_late NULL NULL after after_b sampler
Aearly [centre swap] early xor
Ainwin [before_b after] inwin and
Abits [early inwin] [early_a inwin_a] dac

* OUTPUTS
Bupp up_p vss V='v(vcc,vss)-0.3+0.3*v(up_a)'
Bupn up_n vss V='v(vcc,vss)-0.3*v(up_a)'
Bdn1p dn1_p vss V='v(vcc,vss)-0.3+0.3*v(dn1_a)'
Bdn1n dn1_n vss V='v(vcc,vss)-0.3*v(dn1_a)'
Bdn2p dn2_p vss V='v(vcc,vss)-0.3+0.3*v(dn2_a)'
Bdn2n dn2_n vss V='v(vcc,vss)-0.3*v(dn2_a)'
Bearlyp early_p vss V='v(vcc,vss)-0.3+0.3*v(early_a)'
Bearlyn early_n vss V='v(vcc,vss)-0.3*v(early_a)'
Binwinp inwin_p vss V='v(vcc,vss)-0.3+0.3*v(inwin_a)'
Binwinn inwin_n vss V='v(vcc,vss)-0.3*v(inwin_a)'
Bsupply vcc vss I='5.9m+2.9m*0.5*(1+tanh((v(cal_on,vss)-0.5*v(vdd,vss))/0.03))'

.model cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model nor d_nor(rise_delay=5p fall_delay=5p)
.model and d_and(rise_delay=5p fall_delay=5p)
.model xor d_xor(rise_delay=5p fall_delay=5p)
.model resetgate d_and(rise_delay=30p fall_delay=5p)
.model buffer20 d_buffer(rise_delay=20p fall_delay=20p)
.model latch d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model pdff d_dff(clk_delay=5p set_delay=5p reset_delay=3p ic=0 rise_delay=1p fall_delay=1p)
.model sampler d_dff(clk_delay=10p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p)
.ends pdc
