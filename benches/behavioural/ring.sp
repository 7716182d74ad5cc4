.subckt ring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref line_on
+ itail vload vcc vdd vss
Xmux clkout_p clkout_n clkin_p clkin_n sel_p sel_n mux_p mux_n itail vload vcc vdd vss mux
Xd1 mux_n mux_p d1_p d1_n itail vload vcc vdd vss delay
Xd2 d1_p d1_n clkout_p clkout_n itail vload vcc vdd vss delay
Xline band0 band1 band2 band3 band4 vctrl iref line_on itail vload vcc vdd vss line_bias
.ends ring
