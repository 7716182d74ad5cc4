.subckt driver in_p in_n out_p out_n iref vcc vdd vss

* BIAS
Xnref iref iref vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ; 100 uA diode, about 1.05 V

* INPUT PAIR
Xq1 coll_n in_p tail vss npn13G2 Nx=1
Xq2 coll_p in_n tail vss npn13G2 Nx=1
Xr1 vcc coll_n vss rppd w=2u l=1.56u b=0 ; 220 ohm, 350 mV at 1.6 mA
Xr2 vcc coll_p vss rppd w=2u l=1.56u b=0
Xntail tail iref vss vss sg13_hv_nmos w=64u l=0.5u ng=8 ; 1.6 mA
Cwc1 coll_n vss 5f ; collector wire
Cwc2 coll_p vss 5f

* OUTPUT FOLLOWERS
Xq3 vcc coll_p out_p vss npn13G2 Nx=1
Xq4 vcc coll_n out_n vss npn13G2 Nx=1
Xnp out_p iref vss vss sg13_hv_nmos w=64u l=0.5u ng=8 ; 1.6 mA, sets the falling slew into 200 fF
Xnn out_n iref vss vss sg13_hv_nmos w=64u l=0.5u ng=8
Cwo1 out_p vss 10f ; route to the output pad
Cwo2 out_n vss 10f
.ends driver
