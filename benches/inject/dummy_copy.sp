* Dummy MUX pair as the detector has it, with its own bias, a stand-in for its loads and an added load
.subckt dummy_copy clkin_p clkin_n clkout_p clkout_n ckr_p ckr_n cko_p cko_n vcc vss cload=0

* BIAS
Iref vcc iref 100u
Xmref iref iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xrbb vcc vbb vss rppd w=0.5u l=2.7u b=0
Xqbb vbb vbb vbb2 vss npn13G2 Nx=1
Xrbb3 vbb2 vbb3 vss rppd w=0.5u l=5.6u b=0
Xmbb vbb3 iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xcref iref vss cap_cmim w=20u l=20u
Xcbb vbb vcc cap_cmim w=15u l=15u
Xcbb2 vbb2 vcc cap_cmim w=15u l=15u

* DUMMY MUX, CLKIN ON THE B (SELECTED) SIDE
Xqr1 ckr_n clkin_p mr_b vss npn13G2 Nx=1
Xqr2 ckr_p clkin_n mr_b vss npn13G2 Nx=1
Xqr3 ckr_n vbb mr_a vss npn13G2 Nx=1
Xqr4 ckr_p vbb mr_a vss npn13G2 Nx=1
Xqr5 mr_b vbb2 mr_t vss npn13G2 Nx=1
Xqr6 mr_a vbb3 mr_t vss npn13G2 Nx=1
Xmr mr_t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=5
Xrr1 vcc ckr_p vss rppd w=0.5u l=0.9u b=0
Xrr2 vcc ckr_n vss rppd w=0.5u l=0.9u b=0

* DUMMY MUX, CLKOUT ON THE A SIDE
Xqo1 cko_n vbb mo_b vss npn13G2 Nx=1
Xqo2 cko_p vbb mo_b vss npn13G2 Nx=1
Xqo3 cko_n clkout_p mo_a vss npn13G2 Nx=1
Xqo4 cko_p clkout_n mo_a vss npn13G2 Nx=1
Xqo5 mo_b vbb3 mo_t vss npn13G2 Nx=1
Xqo6 mo_a vbb2 mo_t vss npn13G2 Nx=1
Xmo mo_t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=5
Xro1 vcc cko_p vss rppd w=0.5u l=0.9u b=0
Xro2 vcc cko_n vss rppd w=0.5u l=0.9u b=0

* LOADS
* The true side of each path drives four gate inputs against vbb and one follower, as in the detector.
Xlr1 vcc ckr_p lr_e vss npn13G2 Nx=1
Xlr2 vcc ckr_p lr_e vss npn13G2 Nx=1
Xlr3 vcc ckr_p lr_e vss npn13G2 Nx=1
Xlr4 vcc ckr_p lr_e vss npn13G2 Nx=1
Xlr5 vcc vbb lr_e vss npn13G2 Nx=4
Rlr lr_e vss 1.2k
Xlr6 vcc ckr_p lr_f vss npn13G2 Nx=1
Rlr6 lr_f vss 15k
Xlo1 vcc cko_p lo_e vss npn13G2 Nx=1
Xlo2 vcc cko_p lo_e vss npn13G2 Nx=1
Xlo3 vcc cko_p lo_e vss npn13G2 Nx=1
Xlo4 vcc cko_p lo_e vss npn13G2 Nx=1
Xlo5 vcc vbb lo_e vss npn13G2 Nx=4
Rlo lo_e vss 1.2k
Cadd1 ckr_p vss {cload}
Cadd2 ckr_n vss {cload}
Cadd3 cko_p vss {cload}
Cadd4 cko_n vss {cload}
.ends dummy_copy
