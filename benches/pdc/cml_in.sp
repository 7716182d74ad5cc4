* npn pair input with its wire, as the pump or converter presents
.subckt pdc_cml_in in_p in_n vcc vss
Xq1 c1 in_p tail vss npn13G2 Nx=1
Xq2 c2 in_n tail vss npn13G2 Nx=1
R1 vcc c1 600
R2 vcc c2 600
Rtail tail vss 2k
Cw1 in_p vss 5f
Cw2 in_n vss 5f
.ends pdc_cml_in
