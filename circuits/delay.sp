.subckt delay in_p in_n out_p out_n itail vload vcc vdd vss params: last=1

* Two light gates in series with no load capacitor, so that each has settled well before the
* reference edge comes round. The second gate of the last cell is wider, because it drives CLKOUT.
Xg1 in_p in_n mid_p mid_n itail vload vcc vss gate
Xg2 mid_p mid_n out_p out_n itail vload vcc vss gate size={last}
.ends delay
