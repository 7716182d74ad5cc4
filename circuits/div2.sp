.subckt div2 clk_p clk_n out_p out_n hold iref divider_on vcc vdd vss

* BIAS
* Standby grounds the tail gate line behind riso, so iref keeps a path and its pin stays near 0.7 V.
Xdiode iref iref vss vss sg13_hv_nmos w=5u l=0.5u ng=1 ; 100 uA reference
Xriso iref bias vss rppd w=0.5u l=13u b=0 ; 7 kohm
Xinvp off divider_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xinvn off divider_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xoff bias off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* CLOCK FOLLOWERS
Xfp vcc clk_p ck_p vss npn13G2 Nx=1
Xfn vcc clk_n ck_n vss npn13G2 Nx=1
Xsfp ck_p bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3 ; 0.3 mA
Xsfn ck_n bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=3

* MASTER, OPEN WHILE CLK HIGH, TAKES NOT OUT
Xmck1 mtrack ck_p mtail vss npn13G2 Nx=1
Xmck2 mhold ck_n mtail vss npn13G2 Nx=1
Xmd1 m_p out_p mtrack vss npn13G2 Nx=1
Xmd2 m_n out_n mtrack vss npn13G2 Nx=1
Xmh1 m_n m_p mhold vss npn13G2 Nx=1
Xmh2 m_p m_n mhold vss npn13G2 Nx=1
Xmrp vcc m_p vss rppd w=1u l=1.65u b=0 ; 500 ohm, 0.6 mA for 300 mV
Xmrn vcc m_n vss rppd w=1u l=1.65u b=0
Xmt mtail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=6 ; 0.6 mA

* SLAVE, OPEN WHILE CLK LOW
Xsck1 strack ck_n stail vss npn13G2 Nx=1
Xsck2 shold ck_p stail vss npn13G2 Nx=1
Xsd1 out_n m_p strack vss npn13G2 Nx=1
Xsd2 out_p m_n strack vss npn13G2 Nx=1
Xsh1 out_n out_p shold vss npn13G2 Nx=1
Xsh2 out_p out_n shold vss npn13G2 Nx=1
Xsrp vcc out_p vss rppd w=1u l=1.65u b=0
Xsrn vcc out_n vss rppd w=1u l=1.65u b=0
Xst stail bias vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=6

* POWER-UP STATE
* With the clock static, as at power-up, one latch always holds, and a perfectly balanced start
* leaves it metastable. While hold and divider_on are both high about 50 uA pulls out_n 25 mV down,
* so that the divider comes up in one state. Running, the latches resolve far faster than this
* offset acts. Without it the whole IP's careful start failed at tt_27C. divider_on cuts it in
* standby, where the tails are off and there is no state to keep.
Xset_r out_n set vss rhigh w=0.5u l=15u b=0 ; 40 kohm
Xset set hold set_on vss sg13_hv_nmos w=1u l=0.45u ng=1
Xset_on set_on divider_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; twice Xset, so the pull stays near 50 uA

* WIRE
Cwm_p m_p vss 3f ; master to slave
Cwm_n m_n vss 3f
Cwo_p out_p vss 8f ; route to div34
Cwo_n out_n vss 8f
.ends div2
