.subckt converter clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref standby vcc vdd vss

* BIAS
Xnref iref iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA diode, low overdrive for the stacked tails
Xnpl pload iref vss vss sg13_hv_nmos w=5u l=0.5u ng=1
Xppl pload pload vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; 25 uA for the CMOS loads
Xqdump vcc vcc dump vss npn13G2 Nx=8 ; one VBE below VCC for the unused collectors, at a low current density
Xndump dump iref vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; 10 uA keeps dump biased

* STANDBY GATE OF THE BITS
* The EARLY and INWIN paths take their tail gates from bits, which standby parts from iref and
* grounds, while the CLKIN path keeps the logic clock running. lv devices are safe on this line,
* because the diode holds it under 1 V. A transmission gate passes it at -40 C too, where the NMOS
* alone would see under 0.2 V of gate drive.
Xsbinv_p standby_b standby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xsbinv_n standby_b standby vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum size
Xbits_n bits standby_b iref vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gates only, settles the line in a few ns
Xbits_p bits standby iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the NMOS for the weaker hole mobility
Xbits_off bits standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the line at 0 V, no DC

* CLOCK FOLLOWERS
Xqck1 vcc clkin_p ck_p vss npn13G2 Nx=1
Xqck2 vcc clkin_n ck_n vss npn13G2 Nx=1
Xnck1 ck_p iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xnck2 ck_n iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4
Cwck1 ck_p vss 5f ; clock route to five pairs
Cwck2 ck_n vss 5f

* EARLY RETIMING ON THE CLKIN FALLING EDGE
Xqem1 em_n early_p em_d vss npn13G2 Nx=1
Xqem2 em_p early_n em_d vss npn13G2 Nx=1
Xqem3 em_n em_p em_h vss npn13G2 Nx=1
Xqem4 em_p em_n em_h vss npn13G2 Nx=1
Xqem5 em_d ck_p em_t vss npn13G2 Nx=1 ; open while CLKIN is high
Xqem6 em_h ck_n em_t vss npn13G2 Nx=1
Xrem1 vcc em_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
Xrem2 vcc em_p vss rppd w=0.5u l=5.6u b=0
Xnem em_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xqes1 es_n em_p es_d vss npn13G2 Nx=1
Xqes2 es_p em_n es_d vss npn13G2 Nx=1
Xqes3 es_n es_p es_h vss npn13G2 Nx=1
Xqes4 es_p es_n es_h vss npn13G2 Nx=1
Xqes5 es_d ck_n es_t vss npn13G2 Nx=1 ; open while CLKIN is low
Xqes6 es_h ck_p es_t vss npn13G2 Nx=1
Xres1 vcc es_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
Xres2 vcc es_p vss rppd w=0.5u l=5.6u b=0
Xnes es_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xqef1 vcc es_p ef_p vss npn13G2 Nx=1
Xqef2 vcc es_n ef_n vss npn13G2 Nx=1
Xnef1 ef_p bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xnef2 ef_n bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4

* INWIN RETIMING ON THE CLKIN FALLING EDGE
Xqim1 im_n inwin_p im_d vss npn13G2 Nx=1
Xqim2 im_p inwin_n im_d vss npn13G2 Nx=1
Xqim3 im_n im_p im_h vss npn13G2 Nx=1
Xqim4 im_p im_n im_h vss npn13G2 Nx=1
Xqim5 im_d ck_p im_t vss npn13G2 Nx=1 ; open while CLKIN is high
Xqim6 im_h ck_n im_t vss npn13G2 Nx=1
Xrim1 vcc im_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
Xrim2 vcc im_p vss rppd w=0.5u l=5.6u b=0
Xnim im_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xqis1 is_n im_p is_d vss npn13G2 Nx=1
Xqis2 is_p im_n is_d vss npn13G2 Nx=1
Xqis3 is_n is_p is_h vss npn13G2 Nx=1
Xqis4 is_p is_n is_h vss npn13G2 Nx=1
Xqis5 is_d ck_n is_t vss npn13G2 Nx=1 ; open while CLKIN is low
Xqis6 is_h ck_p is_t vss npn13G2 Nx=1
Xris1 vcc is_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
Xris2 vcc is_p vss rppd w=0.5u l=5.6u b=0
Xnis is_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xqif1 vcc is_p if_p vss npn13G2 Nx=1
Xqif2 vcc is_n if_n vss npn13G2 Nx=1
Xnif1 if_p bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xnif2 if_n bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4

* CLOCK TO CMOS
Xqcc1 cc_c ck_p cc_t vss npn13G2 Nx=1
Xqcc2 dump ck_n cc_t vss npn13G2 Nx=1
Xrcc cc_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
Xncc1 cc_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xpcc1 cc_c cc_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
Xpcc2 cc_m cc_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
Xncc2 cc_m cc_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xncc3 cc_o cc_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
Xpcc3 cc_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xccinv clk_cmos cc_o vdd vss sg13g2_inv_2

* BITS TO CMOS
* The dump-side collectors sit on dump, so each base must stay below it. With 25 uA followers and a
* one-emitter dump diode carrying up to 300 uA, the conducting side saturated by about 60 mV.
* 100 uA followers and an eight-emitter diode put each base about 26 mV under dump by the diode law.
Xqec1 ec_c ef_p ec_t vss npn13G2 Nx=1
Xqec2 dump ef_n ec_t vss npn13G2 Nx=1
Xrec ec_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
Xnec1 ec_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xpec1 ec_c ec_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
Xpec2 ec_m ec_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
Xnec2 ec_m ec_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnec3 ec_o ec_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
Xpec3 ec_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xecinv early_q ec_o vdd vss sg13g2_inv_1
Xqic1 ic_c if_p ic_t vss npn13G2 Nx=1
Xqic2 dump if_n ic_t vss npn13G2 Nx=1
Xric ic_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
Xnic1 ic_t bits vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
Xpic1 ic_c ic_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
Xpic2 ic_m ic_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
Xnic2 ic_m ic_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnic3 ic_o ic_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
Xpic3 ic_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xicinv inwin_q ic_o vdd vss sg13g2_inv_1

* DIVIDE BY FOUR
XfF1 q1 q1_n clk_cmos q2_n rst_n vdd vss sg13g2_dfrbp_1
XfF2 q2 q2_n clk_cmos q1 rst_n vdd vss sg13g2_dfrbp_1
Xclkbuf clk q2 vdd vss sg13g2_buf_2
Cwclk clk vss 10f ; route to the logic
Cwearly early_q vss 10f
Cwinwin inwin_q vss 10f
.ends converter
