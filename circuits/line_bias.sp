.subckt line_bias band0 band1 band2 band3 band4 vctrl iref line_on itail vload vcc vdd vss

* REFERENCE MIRROR
Xref iref iref vss vss sg13_hv_nmos w=4u l=1u m=8  $ 12.5 uA a unit
Xunit unit iref vss vss sg13_hv_nmos w=4u l=1u m=8
Xotat otat iref off vss sg13_hv_nmos w=4u l=1u m=1
Xotas vload iref off vss sg13_hv_nmos w=4u l=1u m=1
Xoff off line_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ freezes vload in standby
Xunit_on sum line_on unit vss sg13_hv_nmos w=40u l=0.45u ng=4  $ standby cuts the unit and fine currents

* FINE V-TO-I
* A follower into rppd, with no current sink, keeps headroom at VCTRL = 0.8 V.
* Its current joins the unit current before the DAC, so the fine step is a fixed share of every band.
Xfine sum vctrl fine vss sg13_hv_nmos w=50u l=0.45u ng=5
Xrf fine fine_on vss rppd w=0.5u l=92.3u b=0  $ 48 kOhm, about 17 uA over the fine range
Xfine_on fine_on line_on vss vss sg13_hv_nmos w=10u l=0.45u ng=1
Xsum sum sum vcc vcc sg13_hv_pmos w=8u l=1u m=2
Xcopy dacref sum vcc vcc sg13_hv_pmos w=8u l=1u m=1  $ half of unit plus fine

* BAND DAC
* Each source switch is scaled with its mirror, so every source sits at the same few mV
* and the drains keep the headroom of the tail line diode.
Xdacref dacref dacref sref vss sg13_hv_nmos w=4u l=1u m=19
Xbase dacout dacref sbase vss sg13_hv_nmos w=4u l=1u m=14  $ band 0 floor
Xb0 dacout dacref s0 vss sg13_hv_nmos w=4u l=1u m=1
Xb1 dacout dacref s1 vss sg13_hv_nmos w=4u l=1u m=2
Xb2 dacout dacref s2 vss sg13_hv_nmos w=4u l=1u m=4
Xb3 dacout dacref s3 vss sg13_hv_nmos w=4u l=1u m=8
Xb4 dacout dacref s4 vss sg13_hv_nmos w=4u l=1u m=16
Xsref sref vdd vss vss sg13_hv_nmos w=2u l=0.45u m=19
Xsbase sbase vdd vss vss sg13_hv_nmos w=2u l=0.45u m=14
Xs0 s0 band0 vss vss sg13_hv_nmos w=2u l=0.45u m=1
Xs1 s1 band1 vss vss sg13_hv_nmos w=2u l=0.45u m=2
Xs2 s2 band2 vss vss sg13_hv_nmos w=2u l=0.45u m=4
Xs3 s3 band3 vss vss sg13_hv_nmos w=2u l=0.45u m=8
Xs4 s4 band4 vss vss sg13_hv_nmos w=2u l=0.45u m=16

* TAIL LINE
Xdac dacout dacout vcc vcc sg13_hv_pmos w=10u l=1u ng=2
Xline itail dacout vcc vcc sg13_hv_pmos w=10u l=1u ng=2
Xmaster itail itail vss vss sg13_hv_nmos w=6u l=0.45u ng=1  $ 1/16 of a tail
Xinv_n line_off line_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xinv_p line_off line_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclamp itail line_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ tails off in standby

* LOAD REPLICA
Xrepn rep itail vss vss sg13_hv_nmos w=6u l=0.45u ng=1
Xrepp rep vload vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1  $ one finger of a load
Xrepr vcc rep vss rppd w=1u l=46.4u b=0  $ 16x the load resistor
* The load drop is a fixed share of VCC, which offsets part of the supply's effect on speed.
Xtop vcc swing vss rhigh w=1u l=11u b=0  $ 0.18 of VCC, 450 mV at 2.5 V
Xbottom swing vss vss rhigh w=1u l=50u b=0

* LOAD AMPLIFIER
Xin_ref vcc swing otat vss sg13_hv_nmos w=4u l=1u ng=1
Xin_rep ydiode rep otat vss sg13_hv_nmos w=4u l=1u ng=1
Xmir ydiode ydiode vcc vcc sg13_hv_pmos w=2u l=1u ng=1
Xout vload ydiode vcc vcc sg13_hv_pmos w=2u l=1u m=2
Xhold vload vcc cap_cmim w=20u l=20u  $ dominant pole, holds vload in standby
.ends line_bias
