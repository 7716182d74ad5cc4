.subckt div34 clk_p clk_n in_p in_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref divider_on vcc vdd vss

* BIAS
* Standby grounds the tail gate line behind riso, so iref keeps a path and its pin stays near 0.7 V.
Xdiode iref iref vss vss sg13_hv_nmos w=5u l=0.5u ng=1 ; 100 uA reference
Xriso iref bias vss rppd w=0.5u l=13u b=0 ; 7 kohm
Xinvp off divider_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xinvn off divider_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xoff bias off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* THRESHOLDS
* vfix sits mid-swing for the single-ended stages. vforce drops about 0.85 V while hold is high,
* so every counter stage takes its input-side branch and the count parks in its terminal state.
Xfixt vcc vfix vss rppd w=0.5u l=5.5u b=0 ; 3 kohm, 150 mV below vcc
Xfixb vfix vss vss rppd w=0.5u l=90u b=0 ; 47 kohm
Xfort vcc vforce vss rppd w=0.5u l=5.5u b=0
Xforb vforce vss vss rppd w=0.5u l=90u b=0
Xforh vforce hdrop vss rppd w=0.5u l=11.3u b=0 ; 6 kohm
Xfors hdrop hold vss vss sg13_hv_nmos w=10u l=0.5u ng=1

* FOLLOWERS
Xfcp vcc clk_p ck_p vss npn13G2 Nx=1
Xfcn vcc clk_n ck_n vss npn13G2 Nx=1
Xscp ck_p bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2 ; 0.2 mA
Xscn ck_n bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2
Xfhp vcc in_p h_p vss npn13G2 Nx=1
Xfhn vcc in_n h_n vss npn13G2 Nx=1
Xshp h_p bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2
Xshn h_n bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2
Xfip vcc clkin_p ci_p vss npn13G2 Nx=1
Xfin vcc clkin_n ci_n vss npn13G2 Nx=1
Xsip ci_p bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2
Xsin ci_n bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2

* DIVIDE BY 3 OR 4 AT HALF RATE
* Latches a1, a2 are open while in is high, b1, b2 while it is low. The terminal state is
* a1 b1 a2 b2 = 1 1 0 0. a1 takes NOT b2 for N = 8, and NOT (b1 AND b2) for N = 6.
Xmodep modex n8_h b1_n vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xmoden modex n8_h vdd vss sg13_hv_nmos w=1u l=0.5u ng=1 ; parks the base at vdd, not 0 V, to spare its emitter junction

Xa1c1 a1t h_p a1tail vss npn13G2 Nx=1
Xa1c2 a1h h_n a1tail vss npn13G2 Nx=1
Xa1d1 a1_n b2_n a1t vss npn13G2 Nx=1
Xa1d2 a1_n modex a1t vss npn13G2 Nx=1
Xa1d3 a1_p vforce a1t vss npn13G2 Nx=1
Xa1h1 a1_n a1_p a1h vss npn13G2 Nx=1
Xa1h2 a1_p a1_n a1h vss npn13G2 Nx=1
Xa1rp vcc a1_p vss rppd w=1u l=3.6u b=0 ; 1 kohm, 0.3 mA
Xa1rn vcc a1_n vss rppd w=1u l=3.6u b=0
Xa1t a1tail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3

Xb1c1 b1t h_n b1tail vss npn13G2 Nx=1
Xb1c2 b1h h_p b1tail vss npn13G2 Nx=1
Xb1d1 b1_n a1_p b1t vss npn13G2 Nx=1
Xb1d2 b1_p vforce b1t vss npn13G2 Nx=1
Xb1h1 b1_n b1_p b1h vss npn13G2 Nx=1
Xb1h2 b1_p b1_n b1h vss npn13G2 Nx=1
Xb1rp vcc b1_p vss rppd w=1u l=3.6u b=0
Xb1rn vcc b1_n vss rppd w=1u l=3.6u b=0
Xb1t b1tail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3

Xa2c1 a2t h_p a2tail vss npn13G2 Nx=1
Xa2c2 a2h h_n a2tail vss npn13G2 Nx=1
Xa2d1 a2_p b1_n a2t vss npn13G2 Nx=1
Xa2d2 a2_n vforce a2t vss npn13G2 Nx=1
Xa2h1 a2_n a2_p a2h vss npn13G2 Nx=1
Xa2h2 a2_p a2_n a2h vss npn13G2 Nx=1
Xa2rp vcc a2_p vss rppd w=1u l=3.6u b=0
Xa2rn vcc a2_n vss rppd w=1u l=3.6u b=0
Xa2t a2tail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3

Xb2c1 b2t h_n b2tail vss npn13G2 Nx=1
Xb2c2 b2h h_p b2tail vss npn13G2 Nx=1
Xb2d1 b2_p a2_n b2t vss npn13G2 Nx=1
Xb2d2 b2_n vforce b2t vss npn13G2 Nx=1
Xb2h1 b2_n b2_p b2h vss npn13G2 Nx=1
Xb2h2 b2_p b2_n b2h vss npn13G2 Nx=1
Xb2rp vcc b2_p vss rppd w=1u l=3.6u b=0
Xb2rn vcc b2_n vss rppd w=1u l=3.6u b=0
Xb2t b2tail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3

* TERMINAL COUNT, OPEN WHILE CLK HIGH
* term = b1 AND NOT a2, one full-rate cycle wide, and stable before clk rises.
Xtc1 tt ck_p ttail vss npn13G2 Nx=1
Xtc2 th ck_n ttail vss npn13G2 Nx=1
Xtd1 term_p b1_n tt vss npn13G2 Nx=1
Xtd2 term_p a2_p tt vss npn13G2 Nx=1
Xtd3 term_n vfix tt vss npn13G2 Nx=1
Xth1 term_n term_p th vss npn13G2 Nx=1
Xth2 term_p term_n th vss npn13G2 Nx=1
Xtrp vcc term_p vss rppd w=1u l=2.6u b=0 ; 750 ohm, 0.4 mA
Xtrn vcc term_n vss rppd w=1u l=2.6u b=0
Xtt ttail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=4

* RETIMED TERMINAL COUNT, OPEN WHILE CLK LOW
Xqc1 qt ck_n qtail vss npn13G2 Nx=1
Xqc2 qh ck_p qtail vss npn13G2 Nx=1
Xqd1 q_n term_p qt vss npn13G2 Nx=1
Xqd2 q_p term_n qt vss npn13G2 Nx=1
Xqh1 q_n q_p qh vss npn13G2 Nx=1
Xqh2 q_p q_n qh vss npn13G2 Nx=1
Xqrp vcc q_p vss rppd w=1u l=2.6u b=0
Xqrn vcc q_n vss rppd w=1u l=2.6u b=0
Xqt qtail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=4

* LAST CYCLE, OPEN WHILE CLK HIGH
* last = NOT (b1 AND NOT a2) OR q, held through the low half. It takes the count ahead of
* term, so it settles early in the high half, and it stays high while the count is parked.
Xnc1 nt ck_p ntail vss npn13G2 Nx=1
Xnc2 nh ck_n ntail vss npn13G2 Nx=1
Xnd1 last_n b1_n nt vss npn13G2 Nx=1
Xnd2 last_n a2_p nt vss npn13G2 Nx=1
Xnd4 last_n q_p nt vss npn13G2 Nx=1
Xnd3 last_p vfix nt vss npn13G2 Nx=1
Xnh1 last_n last_p nh vss npn13G2 Nx=1
Xnh2 last_p last_n nh vss npn13G2 Nx=1
Xnrp vcc last_p vss rppd w=1u l=2.6u b=0
Xnrn vcc last_n vss rppd w=1u l=2.6u b=0
Xnt ntail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=4

* DIVN, OPEN WHILE CLK LOW
* last retimed on the falling edge, as q is, so DIV_N falls with SEL on the N-th falling edge and
* rises one period later. It must not fall while CLKOUT is still high, because the detector's sampler
* gates arm on it.
Xvc1 vt ck_n vtail vss npn13G2 Nx=1
Xvc2 vh ck_p vtail vss npn13G2 Nx=1
Xvd1 divn_n last_p vt vss npn13G2 Nx=1
Xvd2 divn_p last_n vt vss npn13G2 Nx=1
Xvh1 divn_n divn_p vh vss npn13G2 Nx=1
Xvh2 divn_p divn_n vh vss npn13G2 Nx=1
Xvrp vcc divn_p vss rppd w=1u l=2.6u b=0 ; 750 ohm, 0.4 mA
Xvrn vcc divn_n vss rppd w=1u l=2.6u b=0
Xvt vtail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=4

* SEL = q AND (NOT clkin OR term)
Xsc1 slow ci_n stail vss npn13G2 Nx=1
Xsc2 shigh ci_p stail vss npn13G2 Nx=1
Xsd1 sel_n q_p slow vss npn13G2 Nx=1
Xsd2 sel_p q_n slow vss npn13G2 Nx=1
Xse1 sel_p q_n shigh vss npn13G2 Nx=1
Xse2 sel_p term_n shigh vss npn13G2 Nx=1
Xse3 sel_n vfix shigh vss npn13G2 Nx=1
Xsrp vcc sel_p vss rppd w=1u l=1.65u b=0 ; 500 ohm, 0.6 mA
Xsrn vcc sel_n vss rppd w=1u l=1.65u b=0
Xst stail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=6

* WIRE
Cwsel_p sel_p vss 15f ; to the ring and the detector
Cwsel_n sel_n vss 15f
Cwdivn_p divn_p vss 10f ; to the detector
Cwdivn_n divn_n vss 10f
.ends div34
