.subckt mux a_p a_n b_p b_n sel_p sel_n out_p out_n itail vload vcc vdd vss

* SELECT BUFFER
* SEL comes from the divider about 30 ps after CLKOUT's N-th fall and after the later rising edge,
* which put both of its edges into the middle of a MUX transition. The dent slowed the ring's
* N-th edge and the injected edge by about 4 ps each at tt_27C, so the injected cycle ran long.
* One light gate moves both edges past the MUX's own settling.
Xbuf sel_p sel_n seld_p seld_n itail vload vcc vss gate

* SELECT SHIFT
Xe1 vcc seld_p shift_p vss npn13G2 Nx=1
Xe2 vcc seld_n shift_n vss npn13G2 Nx=1
Xs1 shift_p itail vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; a quarter of the tail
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
* Twice a light gate. At one light gate the CLKIN edge was still rising when SEL fell, and the select
* pair's return to the ring path dented it, so a later ring edge gave an earlier injected edge.
Xm1 out_n vload vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 ; two light loads
Xm2 out_p vload vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4
Xr1 vcc out_n vss rppd w=2u l=23.2u b=0 ; 3 kOhm
Xr2 vcc out_p vss rppd w=2u l=23.2u b=0
Xt tail itail vss vss sg13_hv_nmos w=24u l=0.45u ng=4 ; two light tails

Cw1 out_p vss 5f ; wire to D1
Cw2 out_n vss 5f
.ends mux
