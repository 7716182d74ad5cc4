.subckt level swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss

* SWAP
* Every channel is the same cross-coupled latch. The hv nmos pull-downs take
* the 1.2 V input and its local inverse directly.
Xswap_ni swap_n swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xswap_pi swap_n swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xswap_nd swap_x swap vss vss sg13_hv_nmos w=4u l=0.45u ng=1     ; wins over xswap_pu with a 1.14 V gate
Xswap_ndb swap_y swap_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xswap_pu swap_x swap_y vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1   ; weak latch pull-up
Xswap_pub swap_y swap_x vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xswap_no swap_h swap_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; 15 fF load in 0.3 ns
Xswap_po swap_h swap_x vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xswap_nob swap_hb swap_y vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xswap_pob swap_hb swap_y vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* N8
Xn8_ni n8_n n8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xn8_pi n8_n n8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn8_nd n8_x n8 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xn8_ndb n8_y n8_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xn8_pu n8_x n8_y vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xn8_pub n8_y n8_x vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xn8_no n8_h n8_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xn8_po n8_h n8_x vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xn8_nob n8_hb n8_y vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xn8_pob n8_hb n8_y vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* ISOLATE
Xisolate_ni isolate_n isolate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xisolate_pi isolate_n isolate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xisolate_nd isolate_x isolate vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xisolate_ndb isolate_y isolate_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xisolate_pu isolate_x isolate_y vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xisolate_pub isolate_y isolate_x vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xisolate_no isolate_h isolate_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xisolate_po isolate_h isolate_x vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xisolate_nob isolate_hb isolate_y vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xisolate_pob isolate_hb isolate_y vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* PRESET MID
Xpreset_mid_ni preset_mid_n preset_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpreset_mid_pi preset_mid_n preset_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpreset_mid_nd preset_mid_x preset_mid vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpreset_mid_ndb preset_mid_y preset_mid_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpreset_mid_pu preset_mid_x preset_mid_y vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xpreset_mid_pub preset_mid_y preset_mid_x vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xpreset_mid_no preset_mid_h preset_mid_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xpreset_mid_po preset_mid_h preset_mid_x vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xpreset_mid_nob preset_mid_hb preset_mid_y vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xpreset_mid_pob preset_mid_hb preset_mid_y vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* PRESET FAST
Xpreset_fast_ni preset_fast_n preset_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpreset_fast_pi preset_fast_n preset_fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpreset_fast_nd preset_fast_x preset_fast vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpreset_fast_ndb preset_fast_y preset_fast_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpreset_fast_pu preset_fast_x preset_fast_y vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xpreset_fast_pub preset_fast_y preset_fast_x vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xpreset_fast_no preset_fast_h preset_fast_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xpreset_fast_po preset_fast_h preset_fast_x vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xpreset_fast_nob preset_fast_hb preset_fast_y vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xpreset_fast_pob preset_fast_hb preset_fast_y vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
.ends level
