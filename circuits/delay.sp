.subckt delay in_p in_n out_p out_n itail vload vcc vdd vss

* PAIR
Xq1 out_n in_p tail vss npn13G2 Nx=1
Xq2 out_p in_n tail vss npn13G2 Nx=1

* LOADS AND TAIL
Xm1 out_n vload vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16 ; triode, 16x the replica
Xm2 out_p vload vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16
Xr1 vcc out_n vss rppd w=1u l=2.9u b=0 ; 750 Ohm in parallel keeps the load near linear
Xr2 vcc out_p vss rppd w=1u l=2.9u b=0
Xt tail itail vss vss sg13_hv_nmos w=96u l=0.45u ng=16 ; 16x the line master

* LOAD CAPACITANCE
Xc1 out_p vcc cap_cmim w=14u l=14u ; sets the element delay
Xc2 out_n vcc cap_cmim w=14u l=14u

Cw1 out_p vss 5f ; wire to the next stage
Cw2 out_n vss 5f
.ends delay
