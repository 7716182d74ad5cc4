* Bench-only stand-ins for the blocks that take the divider outputs

* one npn13G2 pair input with its tail and loads, plus 5 fF of wire per side
.subckt pair_load in_p in_n vcc vss
Xq1 out_n in_p tail vss npn13G2 Nx=1
Xq2 out_p in_n tail vss npn13G2 Nx=1
R1 vcc out_p 750
R2 vcc out_n 750
Rtail tail vss 3.6k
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
