* FREE-RUNNING RING
* The MUX takes CLKIN for the first 1.2 ns, to start the ring from a real edge, and then holds its
* select low, so the ring never takes CLKIN again. The divider's SEL still drives the detector, so
* every clock load stays in place.
Bselp selp_src vcc v = -0.15+0.15*tanh((1.2n-time)/10p)
Bseln seln_src vcc v = -0.15-0.15*tanh((1.2n-time)/10p)
Rselp selp_src ring_sel_p 100
Rseln seln_src ring_sel_n 100
Xring clkin_p clkin_n ring_sel_p ring_sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ itail vload vcc vdd vss ring
