* npn13G2 pair input with its tail and loads, plus 5 fF of wire per side
.subckt pair_load in_p in_n vcc vss params: rload=750 rtail=3.6k
Xq1 out_n in_p tail vss npn13G2 Nx=1
Xq2 out_p in_n tail vss npn13G2 Nx=1
R1 vcc out_p {rload}
R2 vcc out_n {rload}
Rtail tail vss {rtail}
Cw_p in_p vss 5f
Cw_n in_n vss 5f
.ends pair_load

* emitter-follower input, as a block shifting a select down to its second level
.subckt follower_load in_p in_n vcc vss
Xq1 vcc in_p e_p vss npn13G2 Nx=1
Xq2 vcc in_n e_n vss npn13G2 Nx=1
R1e e_p vss 7.2k
R2e e_n vss 7.2k
Ce_p e_p vss 10f
Ce_n e_n vss 10f
Cw_p in_p vss 5f
Cw_n in_n vss 5f
.ends follower_load

* CML stage standing in for the ring's last delay cell
.subckt cml_source in_p in_n out_p out_n vcc vss
XQ1 out_n in_p tail vss npn13G2 Nx=1
XQ2 out_p in_n tail vss npn13G2 Nx=1
XR1 vcc out_n vss rppd w=2u l=1.3u b=0 ; about 190 ohm, 300 mV at 1.6 mA
XR2 vcc out_p vss rppd w=2u l=1.3u b=0
Itail tail vss 1.6m
Cw1 out_p vss 10f ; other loads on CLKOUT
Cw2 out_n vss 10f
.ends cml_source
