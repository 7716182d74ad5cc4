.subckt div34 clk_p clk_n in_p in_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref divider_on vcc vdd vss
* counts rising edges of in (from div2) by 4 (n8) or 3, retimes on the falling edge of clk

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* INPUTS
Bclk clk_d 0 V='v(clk_p,clk_n)'
Bin in_d 0 V='v(in_p,in_n)'
Bclkin clkin_d 0 V='v(clkin_p,clkin_n)'
Bn8 n8_d 0 V='v(n8_h,n8_hb)'
Bhold hold_d 0 V='v(hold,vss)-0.5*v(vdd,vss)'
Ain [clk_d in_d clkin_d n8_d hold_d] [clk half clkin n8 hold_q] cmp
Aclkb clk clk_b inv
Ahigh high pullup

* COUNTER
* Terminal state is 3 for n8 and 2 otherwise. hold loads it, so the N-th falling edge of clk after
* the release is the one that raises SEL.
Aterm0 [n8 c0] term0 xnor
Aterm [c1 term0] term and
Anext0 [c0 term] next0 nor
Anext1x [c1 c0] next1x xor
Aterm_b term term_b inv
Anext1 [next1x term_b] next1 and
Aset0 [hold_q n8] set0 and
Aclr0 [hold_q n8_b] clr0 and
An8b n8 n8_b inv
Ac0 next0 half set0 clr0 c0 c0_b count
Ac1 next1 half hold_q NULL c1 c1_b count

* RETIMING, SEL AND DIV_N
* DIV_N stays high while hold, so the detector is never armed in hold. Otherwise CLKOUT, which
* then follows CLKIN inverted, arms DN1 a whole CLKIN phase ahead of UP every reference period.
Atc [term half] tc and
Atcq tc clk_b hold_q NULL tcq tcq_b retime
Aover [clkin clk] over and
Aclear [over hold_b] clear and
Aholdb hold_q hold_b inv
Asel high tcq hold_q clear sel sel_b selff
Adivn [tcq_b hold_q] divn or
Asela [sel divn] [sel_a divn_a] dac

* OUTPUTS
Bselp sel_p vss V='v(vcc,vss)-0.3+0.3*v(sel_a)'
Bseln sel_n vss V='v(vcc,vss)-0.3*v(sel_a)'
Bdivnp divn_p vss V='v(vcc,vss)-0.3+0.3*v(divn_a)'
Bdivnn divn_n vss V='v(vcc,vss)-0.3*v(divn_a)'
Bsupply vcc vss I='4.6m*0.5*(1+tanh((v(divider_on,vss)-0.5*v(vdd,vss))/0.03))'

.model cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=0)
.model and d_and(rise_delay=5p fall_delay=5p)
.model nor d_nor(rise_delay=5p fall_delay=5p)
.model or d_or(rise_delay=5p fall_delay=5p)
.model xor d_xor(rise_delay=5p fall_delay=5p)
.model xnor d_xnor(rise_delay=5p fall_delay=5p)
.model count d_dff(clk_delay=30p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
.model retime d_dff(clk_delay=25p set_delay=10p reset_delay=10p ic=1 rise_delay=1p fall_delay=1p)
.model selff d_dff(clk_delay=15p set_delay=10p reset_delay=30p ic=1 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.ends div34
