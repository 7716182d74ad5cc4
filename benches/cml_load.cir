* CML input stand-in: one npn13G2 pair with its own tail, as the next stage presents
.subckt cml_load in_p in_n vcc vss
Xq1 c1 in_p tail vss npn13G2 Nx=1
Xq2 c2 in_n tail vss npn13G2 Nx=1
R1 vcc c1 600
R2 vcc c2 600
Rtail tail vss 1.6k
Cw1 in_p vss 5f
Cw2 in_n vss 5f
.ends cml_load
