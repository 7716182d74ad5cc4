* DETECTOR AND PUMP TRANSFER
* The detector, pump and filter of the trim sweep, with VCTRL held at the lock voltage so that the
* current into the hold source is the charge that the loop would put on the filter. CLKOUT, SEL,
* DIV_N, boost_on and cal_on come from the runner's clock file, which moves the ring's edges from one
* error to the next. CLKIN starts at tstart, so the detector sees no edge before it.

* REFERENCE THROUGH 50 OHM, RISING EDGES AT TSTART + K * TREF
Vrefp refp_src vcc pulse(-0.3 0 {tstart-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {tstart-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* CLKOUT, SEL AND DIV_N THROUGH THE TRIM SWEEP'S IMPEDANCES
Routp outp_src clkout_p 50
Routn outn_src clkout_n 50
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100
Rdivp divp_src divn_p 100
Rdivn divn_src divn_n 100
Rboost boost_src boost_on 500
Rcal cal_src cal_on 500

* CODES AND CONTROLS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd*n8}
Vpump_on pump_on 0 {vdd}
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0
Vpreset_fast preset_fast 0 0

* LINE BIAS FOR THE DUMMY MUX, AT THE LOOP'S BAND
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl_line vctrl_line 0 {vlock}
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
Vhold vctrl 0 {vlock}

* DETECTOR OUTPUT LOADS ON THE SAMPLERS
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k
