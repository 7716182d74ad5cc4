.subckt gate in_p in_n out_p out_n itail vload vcc vss params: size=1

* PAIR
Xq1 out_n in_p tail vss npn13G2 Nx=1
Xq2 out_p in_n tail vss npn13G2 Nx=1

* LOADS AND TAIL
* One light gate is exactly the line bias's replica, so its swing follows the replica at every band.
Xm1 out_n vload vcc vcc sg13_hv_pmos w={8e-6*size} l=0.45u ng={2*size} ; triode, as the replica's load
Xm2 out_p vload vcc vcc sg13_hv_pmos w={8e-6*size} l=0.45u ng={2*size}
Xr1 vcc out_n vss rppd w={1e-6*size} l=23.2u b=0 ; 6 kOhm in parallel keeps the load near linear
Xr2 vcc out_p vss rppd w={1e-6*size} l=23.2u b=0
Xt tail itail vss vss sg13_hv_nmos w={12e-6*size} l=0.45u ng={2*size} ; the replica's tail

* WIRE
Cw1 out_p vss 5f ; to the next gate
Cw2 out_n vss 5f
.ends gate
