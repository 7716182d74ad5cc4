.subckt mux a_p a_n b_p b_n sel_p sel_n out_p out_n itail vload vcc vdd vss

* SELECT SHIFT
Xe1 vcc sel_p shift_p vss npn13G2 Nx=1
Xe2 vcc sel_n shift_n vss npn13G2 Nx=1
Xs1 shift_p itail vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; 1/16 of the tail
Xs2 shift_n itail vss vss sg13_hv_nmos w=6u l=0.45u ng=1

* SELECT PAIR
Xq5 emit_b shift_p tail vss npn13G2 Nx=1
Xq6 emit_a shift_n tail vss npn13G2 Nx=1

* DATA PAIRS
Xq1 out_n a_p emit_a vss npn13G2 Nx=1
Xq2 out_p a_n emit_a vss npn13G2 Nx=1
Xq3 out_n b_p emit_b vss npn13G2 Nx=1
Xq4 out_p b_n emit_b vss npn13G2 Nx=1

* LOADS AND TAIL
* Same load and tail as the delay cell, so the MUX stage matches D1 and D2 and shares vload.
Xm1 out_n vload vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16
Xm2 out_p vload vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16
Xr1 vcc out_n vss rppd w=1u l=2.9u b=0
Xr2 vcc out_p vss rppd w=1u l=2.9u b=0
Xt tail itail vss vss sg13_hv_nmos w=96u l=0.45u ng=16

* LOAD CAPACITANCE
Xc1 out_p vcc cap_cmim w=14u l=14u
Xc2 out_n vcc cap_cmim w=14u l=14u

Cw1 out_p vss 5f ; wire to D1
Cw2 out_n vss 5f
.ends mux
