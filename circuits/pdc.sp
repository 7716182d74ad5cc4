.subckt pdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref itail vload vcc vdd vss

* BIAS
* Every tail mirrors the 100 uA diode below at 50 uA per 3 um of width. MOS junction areas are left
* to the kit (pre_layout).
Xmref iref iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xrbb vcc vbb vss rppd w=0.5u l=2.7u b=0  ; 1.5k at 0.1 mA, 0.16 to 0.18 V below VCC
Xqbb vbb vbb vbb2 vss npn13G2 Nx=1  ; level-2 reference, one VBE down
Xrbb3 vbb2 vbb3 vss rppd w=0.5u l=5.6u b=0  ; 3k, vbb3 holds level-2 devices off
Xmbb vbb3 iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xcref iref vss cap_cmim w=20u l=20u  ; tail drains kick the shared gate line
Xcbb vbb vcc cap_cmim w=15u l=15u
Xcbb2 vbb2 vcc cap_cmim w=15u l=15u

* Every latch that holds its state against vbb needs both levels well clear of it. With a 0.27 V
* swing the unset level sat only 0.09 V under vbb at ss_125C, and UP, DN1 and the sampler gates
* set themselves about 80 ps after arming. Their loads now give 0.33 V or more there.
* A level-2 device that pulls an output directly sits under a cascode with its base at VCC, which
* keeps its VCE near one VBE instead of two.

* DOMAIN SWITCHES
* lv devices are safe here because each sits under an hv tail and sees at most VDD.
* They are wide so that their drop (a few mV) does not upset the mirror.
* The DN2 gate runs whenever the pump does. Powered from boost_on it lost its state the moment
* boost fell, while the pump's DN2 tail still conducted, and both switches then drew on VCTRL.
Xmcal scal cal_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
Xmmcal smis cal_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
Xmmpump smis pump_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
Xmpump spump pump_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
Xmsw0 ssw0 swap_hb vss vss sg13_hv_nmos w=100u l=0.45u ng=20 m=1
Xmsw1 ssw1 swap_h vss vss sg13_hv_nmos w=100u l=0.45u ng=20 m=1

* KEEPERS
* A keeper holds each switched tail source at VDD while its switch is off, so the tail is firmly
* off and every switch-on starts from the same level instead of a floating one.
Xkcal scal cal_on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xkmis1 kmis cal_on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xkmis2 smis pump_on kmis vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xkpump spump pump_on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1

* DUMMY MUX
* Two copies of the ring's MUX and of D1's first gate, on the ring's own tail and load lines, so
* that both paths move with the band and the corner as the ring does. The CLKIN copy is wired
* exactly as the ring's MUX, SEL included, so the detector sees the injected edge with the select
* pair's own switching. Its output follows CLKOUT again once SEL falls, which only the PD and the
* samplers see, and only while they are disarmed. The CLKOUT copy sits on its ring input, as the
* ring's MUX does between injections. Its CLKIN input is held low, because CLKIN's rising edge on
* the idle pair delayed the copy by about 5 ps, where the ring's own cycles see no CLKIN edge.
* A fixed dummy of 0.3 mA left the two-gate ring's injected edge
* about 20 ps late at every corner, because the light MUX's CLKIN path runs slower than its ring
* path just after SEL rises.
Xrlow vcc vlow vss rppd w=0.5u l=5.6u b=0 ; 3k at 0.1 mA, a CML low level
Xmlow vlow iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xclow vlow vcc cap_cmim w=10u l=10u
Xmux_in clkout_p clkout_n clkin_p clkin_n sel_p sel_n mi_p mi_n itail vload vcc vdd vss mux
Xgate_in mi_p mi_n ckr_p ckr_n itail vload vcc vss gate
Xmux_out clkout_p clkout_n vlow vcc vlow vcc mo_p mo_n itail vload vcc vdd vss mux
Xgate_out mo_p mo_n cko_p cko_n itail vload vcc vss gate

* CLKIN FOR THE WINDOW AND MISSED
* The window and MISSED must see every CLKIN edge, SEL or not, so they keep a fixed copy.
Xqr1 ckw_n clkin_p mr_b vss npn13G2 Nx=1
Xqr2 ckw_p clkin_n mr_b vss npn13G2 Nx=1
Xqr3 ckw_n vbb mr_a vss npn13G2 Nx=1
Xqr4 ckw_p vbb mr_a vss npn13G2 Nx=1
Xqr5 mr_b vbb2 mr_t vss npn13G2 Nx=1
Xqr6 mr_a vbb3 mr_t vss npn13G2 Nx=1
Xmr mr_t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3  ; 0.3 mA
Xrr1 vcc ckw_p vss rppd w=0.5u l=2.2u b=0  ; 1.27k
Xrr2 vcc ckw_n vss rppd w=0.5u l=2.2u b=0

* CLKOUT FOR THE WINDOW
* The window takes its CLKOUT from a buffer on the dummy MUX output, not from the compared copy. On
* cko_p its OR pair would load the copy only while CLKOUT closes the window, so the copy's delay would
* follow the phase and move EARLY's flip early with either SWAP. A second buffer on the CLKIN copy's
* MUX output keeps the loads of both paths equal.
Xqo1 cwo_n mo_p mot vss npn13G2 Nx=1
Xqo2 cwo_p mo_n mot vss npn13G2 Nx=1
Xmo mot iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3  ; 0.3 mA, as the CLKIN copy
Xro1 vcc cwo_p vss rppd w=0.5u l=2.2u b=0  ; 1.27k
Xro2 vcc cwo_n vss rppd w=0.5u l=2.2u b=0
Xqo3 cwi_n mi_p mit vss npn13G2 Nx=1  ; balance only
Xqo4 cwi_p mi_n mit vss npn13G2 Nx=1
Xmi2 mit iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3
Xro3 vcc cwi_p vss rppd w=0.5u l=2.2u b=0
Xro4 vcc cwi_n vss rppd w=0.5u l=2.2u b=0

* WINDOW
* Normal group: open while CLKIN, CLKOUT and DIV_N are all low.
* After a missed injection CLKIN is already high, so the window is SEL high and CLKOUT low instead.
Xqw1 win_p ckw_p wn vss npn13G2 Nx=1
Xqw2 win_p cwo_p wn vss npn13G2 Nx=1
Xqw3 win_p divn_p wn vss npn13G2 Nx=1
Xqw4 win_n vbb wn vss npn13G2 Nx=1
Xqw5 win_p cwo_p wm vss npn13G2 Nx=1
Xqw6 win_p sel_n wm vss npn13G2 Nx=1
Xqw7 win_n vbb wm vss npn13G2 Nx=1
Xqw8 wn missn2 wt vss npn13G2 Nx=1
Xqw9 wm vbb2 wt vss npn13G2 Nx=1
Xmw wt iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2  ; 0.2 mA
Xrw1 vcc win_p vss rppd w=0.5u l=2.7u b=0  ; 1.5k
Xrw2 vcc win_n vss rppd w=0.5u l=2.7u b=0

* RESET AND ARM LATCH
* RST is UP AND DN1, so both orders of arrival take the same path. The window sets the arm latch
* and RST clears it.
Xqt1 rst_p up_n rt vss npn13G2 Nx=1
Xqt2 rst_p dn1_n rt vss npn13G2 Nx=1
Xqt3 rst_n vbb rt vss npn13G2 Nx=1
Xmt rt iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3  ; 0.3 mA
Xrt1 vcc rst_p vss rppd w=0.5u l=1.7u b=0  ; 1k
Xrt2 vcc rst_n vss rppd w=0.5u l=1.7u b=0
Xqa1 arm_p rst_p ah vss npn13G2 Nx=1
Xqa2 arm_p arm_n ah vss npn13G2 Nx=1
Xqa3 arm_n vbb ah vss npn13G2 Nx=1
Xqa4 arm_c win2 at vss npn13G2 Nx=1
Xqa6 arm_n vcc arm_c vss npn13G2 Nx=1  ; cascode
Xqa5 ah vbb2 at vss npn13G2 Nx=1
Xma at iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3
Xra1 vcc arm_p vss rppd w=0.5u l=1.7u b=0
Xra2 vcc arm_n vss rppd w=0.5u l=1.7u b=0

* FOLLOWERS TO LEVEL 2
* The followers on the window and the CLKIN copy take a collector resistor, because their inputs
* swing 0.35 V or more and their VCE would reach 1.43 V cold.
* The DIV_N follower runs at 50 uA. Its rising edge, which the follower drives, arms the sampler arm
* latch ahead of CLKIN, and the slow falling edge only disarms it.
Xqf1 wcol win_p win2 vss npn13G2 Nx=1
Xrf1 vcc wcol vss rppd w=0.5u l=3.6u b=0  ; 2k
Xmf1 win2 iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xqf2 vcc arm_p arm2p vss npn13G2 Nx=1
Xmf2 arm2p iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xqf8 vcc arm_n arm2n vss npn13G2 Nx=1
Xmf8 arm2n iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xqf3 vcc missed_n missn2 vss npn13G2 Nx=1
Xmf3 missn2 iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Xqf7 vcc divn_n divb2 vss npn13G2 Nx=1
Xmf7 divb2 iref vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1  ; 50 uA
Xqf10 vcc gk_p gk2 vss npn13G2 Nx=1
Xmf10 gk2 iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1  ; four gate tails
Xqf6 kcol ckw_p ckw2 vss npn13G2 Nx=1
Xrf6 vcc kcol vss rppd w=0.5u l=3.6u b=0
Xmf6 ckw2 iref smis vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1

* UP AND DN1
* Armed: set by the clock edge, then held by the output. Disarmed: forced low.
Xqu1 up_n ckr_p uh vss npn13G2 Nx=1
Xqu2 up_n up_p uh vss npn13G2 Nx=1
Xqu3 up_p vbb uh vss npn13G2 Nx=1
Xqu4 uh arm2p ut vss npn13G2 Nx=1
Xqu5 up_c arm2n ut vss npn13G2 Nx=1
Xqu6 up_p vcc up_c vss npn13G2 Nx=1  ; cascode
Xmu ut iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=4  ; 0.4 mA
Xru1 vcc up_p vss rppd w=0.5u l=1.55u b=0
Xru2 vcc up_n vss rppd w=0.5u l=1.55u b=0
Xqd1 dn1_n cko_p dh vss npn13G2 Nx=1
Xqd2 dn1_n dn1_p dh vss npn13G2 Nx=1
Xqd3 dn1_p vbb dh vss npn13G2 Nx=1
Xqd4 dh arm2p dt vss npn13G2 Nx=1
Xqd5 dn1_c arm2n dt vss npn13G2 Nx=1
Xqd6 dn1_p vcc dn1_c vss npn13G2 Nx=1  ; cascode
Xmd dt iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=4
Xrd1 vcc dn1_p vss rppd w=0.5u l=1.55u b=0
Xrd2 vcc dn1_n vss rppd w=0.5u l=1.55u b=0

* DN2
* DN2 is DN1 AND a delayed copy of it, so it carries only the part of DN1 past the dead zone.
Xqy1 dl_n dn1_p yt vss npn13G2 Nx=1
Xqy2 dl_p dn1_n yt vss npn13G2 Nx=1
Xmy yt iref spump vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2  ; 0.2 mA
Xry1 vcc dl_p vss rppd w=0.5u l=2.7u b=0
Xry2 vcc dl_n vss rppd w=0.5u l=2.7u b=0
Xcy dl_p dl_n cap_cmim w=4.5u l=4.5u  ; sets the delay
Xqz1 dn2_p dn1_n zt vss npn13G2 Nx=1
Xqz2 dn2_p dl_n zt vss npn13G2 Nx=1
Xqz3 dn2_n vbb zt vss npn13G2 Nx=1
Xmz zt iref spump vss sg13_hv_nmos w=6u l=0.45u ng=1 m=3  ; 0.3 mA
Xrz1 vcc dn2_p vss rppd w=0.5u l=1.7u b=0  ; 1k, 0.3 V into the pump's followers
Xrz2 vcc dn2_n vss rppd w=0.5u l=1.7u b=0

* SAMPLER ARM
* Set by the window and held while DIV_N is low, so the sampler gates arm with the PD, after the
* CLKOUT copy has fallen, and never on the tail of the previous CLKOUT pulse. It holds through both
* compared edges until DIV_N rises, half a period after the injected edge. In the period of a missed
* injection the window does not open, so the samplers keep their last reading, and MISSED makes the
* next one read slow.
Xqk1 gk_n win_p gkh vss npn13G2 Nx=1
Xqk2 gk_n gk_p gkh vss npn13G2 Nx=1
Xqk3 gk_p vbb gkh vss npn13G2 Nx=1
Xqk4 gkh divb2 gkt vss npn13G2 Nx=1
Xqk5 gk_c vbb2 gkt vss npn13G2 Nx=1
Xqk6 gk_p vcc gk_c vss npn13G2 Nx=1  ; cascode
Xmk gkt iref vss vss sg13_hv_nmos w=15u l=0.45u ng=1 m=1  ; 0.25 mA, 0.37 V on 1.5k
Xrk1 vcc gk_p vss rppd w=0.5u l=2.7u b=0
Xrk2 vcc gk_n vss rppd w=0.5u l=2.7u b=0

* SAMPLER GATES WITH SWAP
* Gate 1 feeds the samplers' data and gate 2 their clock. Each group is a latch armed by the sampler
* arm: group A is set by CLKOUT, group B by CLKIN, and SWAP picks the group that each gate runs.
* The latch keeps the edge until well after both edges, so the sampler clock is never a short pulse.
* MISSED sets group B as soon as it is armed, so after a missed injection the CLKIN side leads and
* the next decision reads slow with either SWAP. Group A carries a copy of the MISSED device with its
* base at the CML low level, because the MISSED device's leak at 125 C sets group B about 1.5 ps
* sooner otherwise.
Xqs1 ds_n cko_p s1a vss npn13G2 Nx=1
Xqs2 ds_n ds_p s1a vss npn13G2 Nx=1
Xqs3 ds_p vbb s1a vss npn13G2 Nx=1
Xqs4 s1a gk2 s1at vss npn13G2 Nx=1
Xqs5 ds_n vlow s1a vss npn13G2 Nx=1  ; matches Xqs13's leak
Xqs6 ds_c vbb2 s1at vss npn13G2 Nx=1
Xms1a s1at iref ssw0 vss sg13_hv_nmos w=15u l=0.45u ng=1 m=1  ; 0.25 mA, 0.37 V on 1.5k
Xqs7 ds_n ckr_p s1b vss npn13G2 Nx=1
Xqs13 ds_n missed_p s1b vss npn13G2 Nx=1
Xqs8 ds_n ds_p s1b vss npn13G2 Nx=1
Xqs9 ds_p vbb s1b vss npn13G2 Nx=1
Xqs10 s1b gk2 s1bt vss npn13G2 Nx=1
Xqs12 ds_c vbb2 s1bt vss npn13G2 Nx=1
Xqs14 ds_p vcc ds_c vss npn13G2 Nx=1  ; cascode for both disarm devices
Xms1b s1bt iref ssw1 vss sg13_hv_nmos w=15u l=0.45u ng=1 m=1
Xrs1 vcc ds_p vss rppd w=0.5u l=2.7u b=0
Xrs2 vcc ds_n vss rppd w=0.5u l=2.7u b=0
Xqc1 cs_n cko_p s2a vss npn13G2 Nx=1
Xqc2 cs_n cs_p s2a vss npn13G2 Nx=1
Xqc3 cs_p vbb s2a vss npn13G2 Nx=1
Xqc4 s2a gk2 s2at vss npn13G2 Nx=1
Xqc5 cs_n vlow s2a vss npn13G2 Nx=1  ; matches Xqc13's leak
Xqc6 cs_c vbb2 s2at vss npn13G2 Nx=1
Xms2a s2at iref ssw1 vss sg13_hv_nmos w=15u l=0.45u ng=1 m=1
Xqc7 cs_n ckr_p s2b vss npn13G2 Nx=1
Xqc13 cs_n missed_p s2b vss npn13G2 Nx=1
Xqc8 cs_n cs_p s2b vss npn13G2 Nx=1
Xqc9 cs_p vbb s2b vss npn13G2 Nx=1
Xqc10 s2b gk2 s2bt vss npn13G2 Nx=1
Xqc12 cs_c vbb2 s2bt vss npn13G2 Nx=1
Xqc14 cs_p vcc cs_c vss npn13G2 Nx=1
Xms2b s2bt iref ssw0 vss sg13_hv_nmos w=15u l=0.45u ng=1 m=1
Xrc1 vcc cs_p vss rppd w=0.5u l=2.7u b=0
Xrc2 vcc cs_n vss rppd w=0.5u l=2.7u b=0
Xcc cs_p cs_n cap_cmim w=1.7u l=1.7u

* CLOCK BUFFER AND FOLLOWERS
* The clock passes a copy of the data chain's buffer, and the capacitors on the clock gate and
* buffer stand for the sampler inputs that load the data side, so that EARLY sees data and clock
* through equal delays. One clock net serves all three masters and both slaves.
Xqb7 c0_n cs_p b0t vss npn13G2 Nx=1
Xqb8 c0_p cs_n b0t vss npn13G2 Nx=1
Xmb0 b0t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2  ; 0.2 mA as the data buffers
Xrb5 vcc c0_p vss rppd w=0.5u l=2.7u b=0
Xrb6 vcc c0_n vss rppd w=0.5u l=2.7u b=0
Xcb0 c0_p c0_n cap_cmim w=2.4u l=2.4u
Xqf5 vcc c0_p clk2p vss npn13G2 Nx=1
Xmf5 clk2p iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2  ; 0.2 mA, the falling side sets the crossing
Xqf9 vcc c0_n clk2n vss npn13G2 Nx=1
Xmf9 clk2n iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2

* DATA DELAY CHAIN
* Two matched buffers give the three samplers' data 0, 1 and 2 buffer delays, so EARLY sits in
* the middle of INWIN by construction. The dummy input on the last tap gives the second buffer
* the same load as the first. It runs on cal_on like EARLY's master on the first tap, so the two
* buffers stay matched in lock as well.
Xqb1 d1_n ds_p b1t vss npn13G2 Nx=1
Xqb2 d1_p ds_n b1t vss npn13G2 Nx=1
Xmb1 b1t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrb1 vcc d1_p vss rppd w=0.5u l=2.7u b=0
Xrb2 vcc d1_n vss rppd w=0.5u l=2.7u b=0
Xcb1 d1_p d1_n cap_cmim w=1.5u l=1.5u  ; sets the 20 ps step
Xqb3 d2_n d1_p b2t vss npn13G2 Nx=1
Xqb4 d2_p d1_n b2t vss npn13G2 Nx=1
Xmb2 b2t iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrb3 vcc d2_p vss rppd w=0.5u l=2.7u b=0
Xrb4 vcc d2_n vss rppd w=0.5u l=2.7u b=0
Xcb2 d2_p d2_n cap_cmim w=1.5u l=1.5u
Xqb5 vcc d2_p b3t vss npn13G2 Nx=1
Xqb6 vcc d2_n b3t vss npn13G2 Nx=1
Xmb3 b3t iref scal vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2

* SAMPLER MASTERS
* Three identical masters track while the clock is low. The late master takes undelayed data,
* EARLY's master one buffer delay and the early master two.
Xqp1 pm_n ds_p pmt vss npn13G2 Nx=1
Xqp2 pm_p ds_n pmt vss npn13G2 Nx=1
Xqp3 pm_n pm_p pmh vss npn13G2 Nx=1
Xqp4 pm_p pm_n pmh vss npn13G2 Nx=1
Xqp5 pmh clk2p pt vss npn13G2 Nx=1
Xqp6 pmt clk2n pt vss npn13G2 Nx=1
Xmp pt iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrp1 vcc pm_p vss rppd w=0.5u l=2.7u b=0
Xrp2 vcc pm_n vss rppd w=0.5u l=2.7u b=0
Xqe1 em_n d1_p emt vss npn13G2 Nx=1
Xqe2 em_p d1_n emt vss npn13G2 Nx=1
Xqe3 em_n em_p emh vss npn13G2 Nx=1
Xqe4 em_p em_n emh vss npn13G2 Nx=1
Xqe5 emh clk2p et vss npn13G2 Nx=1
Xqe6 emt clk2n et vss npn13G2 Nx=1
Xme et iref scal vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xre1 vcc em_p vss rppd w=0.5u l=2.7u b=0
Xre2 vcc em_n vss rppd w=0.5u l=2.7u b=0
Xqn1 nm_n d2_p nmt vss npn13G2 Nx=1
Xqn2 nm_p d2_n nmt vss npn13G2 Nx=1
Xqn3 nm_n nm_p nmh vss npn13G2 Nx=1
Xqn4 nm_p nm_n nmh vss npn13G2 Nx=1
Xqn5 nmh clk2p nt vss npn13G2 Nx=1
Xqn6 nmt clk2n nt vss npn13G2 Nx=1
Xmn nt iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrn1 vcc nm_p vss rppd w=0.5u l=2.7u b=0
Xrn2 vcc nm_n vss rppd w=0.5u l=2.7u b=0

* SLAVES
* INWIN takes late AND NOT early.
Xqi1 inwin_p pm_n it vss npn13G2 Nx=1
Xqi2 inwin_p nm_p it vss npn13G2 Nx=1
Xqi3 inwin_n vbb it vss npn13G2 Nx=1
Xqi4 inwin_n inwin_p ih vss npn13G2 Nx=1
Xqi5 inwin_p inwin_n ih vss npn13G2 Nx=1
Xqi6 it clk2p iq vss npn13G2 Nx=1
Xqi7 ih clk2n iq vss npn13G2 Nx=1
Xmi iq iref vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xri1 vcc inwin_p vss rppd w=0.5u l=2.7u b=0
Xri2 vcc inwin_n vss rppd w=0.5u l=2.7u b=0
Xqg1 early_n em_p egt vss npn13G2 Nx=1
Xqg2 early_p em_n egt vss npn13G2 Nx=1
Xqg3 early_n early_p egh vss npn13G2 Nx=1
Xqg4 early_p early_n egh vss npn13G2 Nx=1
Xqg5 egt clk2p gt vss npn13G2 Nx=1
Xqg6 egh clk2n gt vss npn13G2 Nx=1
Xmg gt iref scal vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrg1 vcc early_p vss rppd w=0.5u l=2.7u b=0
Xrg2 vcc early_n vss rppd w=0.5u l=2.7u b=0

* MISSED
* Flip-flop on CLKIN's rising edge that stores the arm latch low. This covers both a CLKIN edge
* before SEL and one in a window too short to arm. Unpowered, both outputs sit at VCC, which reads
* as not missed at the window.
* The master only follows the arm latch between CLKIN edges and runs at 0.1 mA. The slave keeps
* 0.2 mA and missn2 its 0.1 mA, because at half those currents UP ran 40 ps short after a miss.
Xqm1 mq_n arm_n mqt vss npn13G2 Nx=1
Xqm2 mq_p arm_p mqt vss npn13G2 Nx=1
Xqm3 mq_n mq_p mqh vss npn13G2 Nx=1
Xqm4 mq_p mq_n mqh vss npn13G2 Nx=1
Xqm5 mqh ckw2 mt vss npn13G2 Nx=1
Xqm6 mqt vbb2 mt vss npn13G2 Nx=1
Xmm mt iref smis vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1  ; 0.1 mA, 0.3 V on 3k
Xrm1 vcc mq_p vss rppd w=0.5u l=5.6u b=0
Xrm2 vcc mq_n vss rppd w=0.5u l=5.6u b=0
Xqv1 missed_n mq_p mvt vss npn13G2 Nx=1
Xqv2 missed_p mq_n mvt vss npn13G2 Nx=1
Xqv3 missed_n missed_p mvh vss npn13G2 Nx=1
Xqv4 missed_p missed_n mvh vss npn13G2 Nx=1
Xqv5 mvt ckw2 vt vss npn13G2 Nx=1
Xqv6 mvh vbb2 vt vss npn13G2 Nx=1
Xmv vt iref smis vss sg13_hv_nmos w=6u l=0.45u ng=1 m=2
Xrv1 vcc missed_p vss rppd w=0.5u l=2.7u b=0
Xrv2 vcc missed_n vss rppd w=0.5u l=2.7u b=0

* WIRE LOADS
Cwup1 up_p vss 5f  ; route to the pump
Cwup2 up_n vss 5f
Cwdn1 dn1_p vss 5f
Cwdn2 dn1_n vss 5f
Cwdn3 dn2_p vss 5f
Cwdn4 dn2_n vss 5f
Cwea1 early_p vss 10f  ; route to the converter
Cwea2 early_n vss 10f
Cwin1 inwin_p vss 10f
Cwin2 inwin_n vss 10f
.ends pdc
