* DETECTOR, PUMP AND FILTER WITH THEIR BIAS, LEVEL SHIFTERS AND LOADS

* LINE BIAS FOR THE DUMMY MUX, AT THE LOOP'S BAND
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl_line vctrl_line 0 {vctrl_line}
Vline_on line_on 0 {vdd}
Xline band0 band1 band2 band3 band4 vctrl_line iref_line line_on itail vload vcc vdd vss line_bias

* BLOCKS
Xbias iref_line spare_div2 spare_div34 iref_pdc iref_pump spare_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare2 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare3 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare4 spare_drv spare_drv vss vss npn13G2 Nx=1
Xspare5 spare_conv spare_conv vss vss npn13G2 Nx=1
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc itail vload vcc vdd vss pdc
Xpump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ pump_out iref_pump vcc vdd vss pump
Xfilter pump_out vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter

* DETECTOR OUTPUT LOADS ON THE SAMPLERS
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k
