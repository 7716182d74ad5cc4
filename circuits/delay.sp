.subckt delay in_p in_n out_p out_n itail vload vcc vdd vss params: out_scale=1

* FIRST GATE
Xq1 mid_n in_p tail1 vss npn13G2 Nx=1
Xq2 mid_p in_n tail1 vss npn13G2 Nx=1
Xm1 mid_n vload vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ; triode, the replica's own load
Xm2 mid_p vload vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2
Xr1 vcc mid_n vss rppd w=1u l=23.2u b=0
Xr2 vcc mid_p vss rppd w=1u l=23.2u b=0
Xt1 tail1 itail vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; about 0.1 mA in lock: 43 ps into one gate, tables
Cw1 mid_p vss 5f ; wire to the second gate
Cw2 mid_n vss 5f

* SECOND GATE
* out_scale widens the load and tail together, so the swing stays at the replica's.
Xq3 out_n mid_p tail2 vss npn13G2 Nx=1
Xq4 out_p mid_n tail2 vss npn13G2 Nx=1
Xm3 out_n vload vcc vcc sg13_hv_pmos w={8u*out_scale} l=0.45u ng={2*out_scale}
Xm4 out_p vload vcc vcc sg13_hv_pmos w={8u*out_scale} l=0.45u ng={2*out_scale}
Xr3 vcc out_n vss rppd w={1u*out_scale} l=23.2u b=0
Xr4 vcc out_p vss rppd w={1u*out_scale} l=23.2u b=0
Xt2 tail2 itail vss vss sg13_hv_nmos w={12u*out_scale} l=0.45u ng={2*out_scale} ; 0.3 mA at out_scale=3: 38 ps into five gates, tables
Cw3 out_p vss 5f ; wire to the next element
Cw4 out_n vss 5f
.ends delay
