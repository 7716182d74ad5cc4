.subckt converter clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref vcc vdd vss

* BIAS
XNref iref iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA diode, low overdrive for the stacked tails
XNpl pload iref vss vss sg13_hv_nmos w=5u l=0.5u ng=1
XPpl pload pload vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; 25 uA for the CMOS loads
XQdump vcc vcc dump vss npn13G2 Nx=8 ; one VBE below VCC for the unused collectors, at a low current density
XNdump dump iref vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; 10 uA keeps dump biased

* CLOCK FOLLOWERS
XQck1 vcc clkin_p ck_p vss npn13G2 Nx=1
XQck2 vcc clkin_n ck_n vss npn13G2 Nx=1
XNck1 ck_p iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XNck2 ck_n iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4
Cwck1 ck_p vss 5f ; clock route to five pairs
Cwck2 ck_n vss 5f

* EARLY RETIMING ON THE CLKIN FALLING EDGE
XQem1 em_n early_p em_d vss npn13G2 Nx=1
XQem2 em_p early_n em_d vss npn13G2 Nx=1
XQem3 em_n em_p em_h vss npn13G2 Nx=1
XQem4 em_p em_n em_h vss npn13G2 Nx=1
XQem5 em_d ck_p em_t vss npn13G2 Nx=1 ; open while CLKIN is high
XQem6 em_h ck_n em_t vss npn13G2 Nx=1
XRem1 vcc em_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
XRem2 vcc em_p vss rppd w=0.5u l=5.6u b=0
XNem em_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XQes1 es_n em_p es_d vss npn13G2 Nx=1
XQes2 es_p em_n es_d vss npn13G2 Nx=1
XQes3 es_n es_p es_h vss npn13G2 Nx=1
XQes4 es_p es_n es_h vss npn13G2 Nx=1
XQes5 es_d ck_n es_t vss npn13G2 Nx=1 ; open while CLKIN is low
XQes6 es_h ck_p es_t vss npn13G2 Nx=1
XRes1 vcc es_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
XRes2 vcc es_p vss rppd w=0.5u l=5.6u b=0
XNes es_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XQef1 vcc es_p ef_p vss npn13G2 Nx=1
XQef2 vcc es_n ef_n vss npn13G2 Nx=1
XNef1 ef_p iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XNef2 ef_n iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4

* INWIN RETIMING ON THE CLKIN FALLING EDGE
XQim1 im_n inwin_p im_d vss npn13G2 Nx=1
XQim2 im_p inwin_n im_d vss npn13G2 Nx=1
XQim3 im_n im_p im_h vss npn13G2 Nx=1
XQim4 im_p im_n im_h vss npn13G2 Nx=1
XQim5 im_d ck_p im_t vss npn13G2 Nx=1 ; open while CLKIN is high
XQim6 im_h ck_n im_t vss npn13G2 Nx=1
XRim1 vcc im_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
XRim2 vcc im_p vss rppd w=0.5u l=5.6u b=0
XNim im_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XQis1 is_n im_p is_d vss npn13G2 Nx=1
XQis2 is_p im_n is_d vss npn13G2 Nx=1
XQis3 is_n is_p is_h vss npn13G2 Nx=1
XQis4 is_p is_n is_h vss npn13G2 Nx=1
XQis5 is_d ck_n is_t vss npn13G2 Nx=1 ; open while CLKIN is low
XQis6 is_h ck_p is_t vss npn13G2 Nx=1
XRis1 vcc is_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, 300 mV at 100 uA
XRis2 vcc is_p vss rppd w=0.5u l=5.6u b=0
XNis is_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XQif1 vcc is_p if_p vss npn13G2 Nx=1
XQif2 vcc is_n if_n vss npn13G2 Nx=1
XNif1 if_p iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XNif2 if_n iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4

* CLOCK TO CMOS
XQcc1 cc_c ck_p cc_t vss npn13G2 Nx=1
XQcc2 dump ck_n cc_t vss npn13G2 Nx=1
XRcc cc_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
XNcc1 cc_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XPcc1 cc_c cc_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
XPcc2 cc_m cc_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
XNcc2 cc_m cc_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNcc3 cc_o cc_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
XPcc3 cc_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xccinv clk_cmos cc_o vdd vss sg13g2_inv_2

* BITS TO CMOS
* The dump-side collectors sit on dump, so each base must stay below it. With 25 uA followers and a
* one-emitter dump diode carrying up to 300 uA, the conducting side saturated by about 60 mV.
* 100 uA followers and an eight-emitter diode put each base about 26 mV under dump by the diode law.
XQec1 ec_c ef_p ec_t vss npn13G2 Nx=1
XQec2 dump ef_n ec_t vss npn13G2 Nx=1
XRec ec_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
XNec1 ec_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XPec1 ec_c ec_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
XPec2 ec_m ec_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
XNec2 ec_m ec_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNec3 ec_o ec_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
XPec3 ec_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xecinv early_q ec_o vdd vss sg13g2_inv_1
XQic1 ic_c if_p ic_t vss npn13G2 Nx=1
XQic2 dump if_n ic_t vss npn13G2 Nx=1
XRic ic_c dump vss rhigh w=0.5u l=30u b=0 ; 50 kohm holds the collector near dump while off, to limit VCE
XNic1 ic_t iref vss vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 100 uA
XPic1 ic_c ic_c vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
XPic2 ic_m ic_c vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ; 50 uA
XNic2 ic_m ic_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNic3 ic_o ic_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 100 uA
XPic3 ic_o pload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 50 uA, half the switched current
Xicinv inwin_q ic_o vdd vss sg13g2_inv_1

* DIVIDE BY FOUR
XFF1 q1 q1_n clk_cmos q2_n rst_n vdd vss sg13g2_dfrbp_1
XFF2 q2 q2_n clk_cmos q1 rst_n vdd vss sg13g2_dfrbp_1
Xclkbuf clk q2 vdd vss sg13g2_buf_2
Cwclk clk vss 10f ; route to the logic
Cwearly early_q vss 10f
Cwinwin inwin_q vss 10f
.ends converter
