.subckt line_bias band0 band1 band2 band3 band4 vctrl iref line_on itail vload vcc vdd vss

* REFERENCE MIRROR
Xref iref iref vss vss sg13_hv_nmos w=4u l=1u m=8 ; 12.5 uA a unit
Xunit unit iref vss vss sg13_hv_nmos w=4u l=1u m=8
Xotat otat iref off vss sg13_hv_nmos w=4u l=1u m=32 ; 400 uA amplifier tail
Xotas vload iref off vss sg13_hv_nmos w=4u l=1u m=64 ; 800 uA, balances the x4 output mirror
Xoff off line_on vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; freezes vload in standby
Xunit_on sum line_on unit vss sg13_hv_nmos w=40u l=0.45u ng=4 ; standby cuts the unit and fine currents

* FINE V-TO-I
* A follower into rppd, with no current sink, keeps headroom at VCTRL = 0.8 V.
* Its current joins the unit current before the DAC, so the fine step is a fixed share of every band.
* The follower is kept narrow because its gate-drain charge kicks sum the wrong way on a VCTRL step.
* The pole in front of it keeps R1's kick, about 0.2 V for the 60 to 70 ps of UP and DN1 in lock,
* out of the ring within the reference period. rhigh spreads less over the corners than rppd.
Xrpole vctrl vfine vss rhigh w=1u l=8u b=0 ; 11 kOhm
Xcpole vfine vss cap_cmim w=14u l=14u ; with 11 kOhm a pole near 46 MHz
Xfine sum vfine fine vss sg13_hv_nmos w=20u l=0.45u ng=2
Xrf fine fine_on vss rppd w=0.5u l=80.8u b=0 ; 42 kOhm, about 20 uA over the fine range
Xfine_on fine_on line_on vss vss sg13_hv_nmos w=10u l=0.45u ng=1
Xsum sum sum vcc vcc sg13_hv_pmos w=3.6u l=0.45u m=2
Xcopy dacref sum vcc vcc sg13_hv_pmos w=3.6u l=0.45u m=1 ; half of unit plus fine

* BAND DAC
* Each source switch is scaled with its mirror, so every source sits at the same few mV
* and the drains keep the headroom of the tail line diode.
* The mirrors are kept at 0.6 um. At 0.45 um their output conductance lets band 0 rise with dacout
* at ff -40C, and band 0 then spreads too far between corners to fit the 2.3 GHz limit.
Xdacref dacref dacref sref vss sg13_hv_nmos w=1.2u l=0.6u m=24 ; unit 1/24, band 31 over 3.3 GHz at ss 125C
Xbase dacout dacref sbase vss sg13_hv_nmos w=1.2u l=0.6u m=9 ; floor, band 0 under 2.3 GHz at ff -40C
Xb0 dacout dacref s0 vss sg13_hv_nmos w=1.2u l=0.6u m=1
Xb1 dacout dacref s1 vss sg13_hv_nmos w=1.2u l=0.6u m=2
Xb2 dacout dacref s2 vss sg13_hv_nmos w=1.2u l=0.6u m=4
Xb3 dacout dacref s3 vss sg13_hv_nmos w=1.2u l=0.6u m=8
Xb4 dacout dacref s4 vss sg13_hv_nmos w=1.2u l=0.6u m=16
Xsref sref vdd vss vss sg13_hv_nmos w=2u l=0.45u m=24
Xsbase sbase vdd vss vss sg13_hv_nmos w=2u l=0.45u m=9
Xs0 s0 band0 vss vss sg13_hv_nmos w=2u l=0.45u m=1
Xs1 s1 band1 vss vss sg13_hv_nmos w=2u l=0.45u m=2
Xs2 s2 band2 vss vss sg13_hv_nmos w=2u l=0.45u m=4
Xs3 s3 band3 vss vss sg13_hv_nmos w=2u l=0.45u m=8
Xs4 s4 band4 vss vss sg13_hv_nmos w=2u l=0.45u m=16

* TAIL LINE
* The line carries the gates of every tail and no decoupling. Its master runs at two light tails,
* which settles the line well within the time that vload takes.
* The DAC diode must not be made narrower. At 3.6 um it needed 1.75 V of gate drive at ss 125C
* and band 31, and the DAC mirrors, left with 0.66 V, gave band 31 about 9 % less than its ratio
* to band 0.
Xdac dacout dacout vcc vcc sg13_hv_pmos w=7.2u l=0.45u ng=2 ; 1.4 V gate drive at ss band 31
Xline itail dacout vcc vcc sg13_hv_pmos w=28.8u l=0.45u ng=8 ; x4 of the DAC current
Xmaster itail itail vss vss sg13_hv_nmos w=24u l=0.45u ng=4 ; two light tails
Xinv_n line_off line_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xinv_p line_off line_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclamp itail line_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; tails off in standby

* LOAD REPLICA
Xrepn rep itail vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; one light tail
Xrepp rep vload vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ; one light load
Xrepr vcc rep vss rppd w=1u l=23.2u b=0
* The load drop is a fixed share of VCC, which offsets part of the supply's effect on speed.
Xtop vcc swing vss rhigh w=1u l=10.2u b=0 ; 0.17 of VCC
Xbottom swing vss vss rhigh w=1u l=50u b=0

* LOAD AMPLIFIER
* The load gates are the only capacitance on vload and set the dominant pole.
* A hold capacitor must not be added there, because the ring's speed follows vload
* and a slow vload makes the frequency lag VCTRL by tens of ns.
Xin_ref vcc swing otat vss sg13_hv_nmos w=16u l=0.45u ng=2
Xin_rep ydiode rep otat vss sg13_hv_nmos w=16u l=0.45u ng=2
Xmir ydiode ydiode vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2
Xout vload ydiode vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2 m=4
.ends line_bias
