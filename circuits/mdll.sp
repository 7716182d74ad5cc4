* MDLL top level: ring, divider, detector, pump, filter, bias, output and converter
.subckt mdll clkin_p clkin_n out_p out_n
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5
+ swap n8 cal_on boost_on pump_on line_on divider_on hold isolate preset_mid preset_fast
+ rst_n clk early_q inwin_q vcc vdd vss

* BIAS AND CONTROLS
Xbias iref_line iref_div2 iref_div34 iref_pdc iref_pump iref_drv iref_conv vmid vfast isolate vcc vdd vss bias
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level

* RING AND DIVIDER
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ itail vload vcc vdd vss ring
Xdiv2 clkout_p clkout_n half_p half_n hold iref_div2 divider_on vcc vdd vss div2
Xdiv34 clkout_p clkout_n half_p half_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref_div34 divider_on vcc vdd vss div34

* DETECTOR, PUMP AND FILTER
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc itail vload vcc vdd vss pdc
Xpump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ pump_out iref_pump vcc vdd vss pump
Xfilter pump_out vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter

* OUTPUT AND LOGIC INTERFACE
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Xconverter clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref_conv isolate
+ vcc vdd vss converter
.ends mdll
