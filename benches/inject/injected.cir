* RING INJECTED BY THE DIVIDER'S SEL
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ itail vload vcc vdd vss ring
