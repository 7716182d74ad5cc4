* INJECTION BODY
* The ring with its line bias and bias, the divider clocked by CLKOUT, the detector on its inputs and
* the driver into the clock load. VCTRL is ideal. The ring's instance and its select come from
* inject/free.cir or inject/injected.cir, and the reference's phase (node kick) from inject/kicks.cir
* or the sampler sweep's own phase body.

* REFERENCE THROUGH 50 OHM
* Smooth edges of about 20 ps, because under trap a PWL corner stopped the ring with a timestep too
* small. The phase moves only in the middle of a low half period, where the tanh is flat.
Brefp refp_src vcc v = -0.15 + 0.15*tanh(32*sin(2*pi*400e6*(time - 1n - v(kick))))
Brefn refn_src vcc v = -0.15 - 0.15*tanh(32*sin(2*pi*400e6*(time - 1n - v(kick))))
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* CODES AND CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on 0 {vdd}
Vdivider_on divider_on 0 {vdd}
Vn8 n8 0 {vdd}
Vswap swap 0 {vdd*swap_bit}
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0
Vpreset_fast preset_fast 0 0
Vcal_on cal_on 0 {vdd*cal_bit}
Vpump_on pump_on 0 {vdd}
Bhold hold_src 0 v = {vdd}*(0.5-0.5*tanh((time-{thold})/20p))
Rhold hold_src hold 500

* BIAS AND LEVEL SHIFTERS
Xbias iref_line iref_div2 iref_div34 iref_pdc spare_pump iref_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare_pump spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare_conv spare_conv spare_conv vss vss npn13G2 Nx=1
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level

* DIVIDER
Xdiv2 clkout_p clkout_n half_p half_n hold iref_div2 divider_on vcc vdd vss div2
Xdiv34 clkout_p clkout_n half_p half_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref_div34 divider_on vcc vdd vss div34

* DETECTOR, ITS OUTPUTS INTO THE PUMP'S AND CONVERTER'S INPUT PAIRS
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc itail vload vcc vdd vss pdc
Xload_up up_p up_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn1 dn1_p dn1_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn2 dn2_p dn2_n vcc vss pair_load rload=600 rtail=1.6k
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k

* CONVERTER ON CLKIN, DRIVER INTO THE CLOCK LOAD
Xload_conv clkin_p clkin_n vcc vss pair_load rload=600 rtail=1.6k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f
