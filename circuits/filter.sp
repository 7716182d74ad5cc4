.subckt filter in vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss

* ISOLATION
* The gate carries DN1 and DN2 together, 2 mA during a boost pulse. At 30 + 60 um it is about
* 410 ohm at ss_125C and 1.3 V, and its channel and junctions take the place of C2.
Xisolate_n in isolate_hb vctrl vss sg13_hv_nmos w=30u l=0.45u ng=5
Xisolate_p in isolate_h vctrl vcc sg13_hv_pmos w=60u l=0.45u ng=10

* PRESETS
Xmid_n vmid preset_mid_h vctrl vss sg13_hv_nmos w=2u l=0.45u
Xmid_p vmid preset_mid_hb vctrl vcc sg13_hv_pmos w=4u l=0.45u
Xfast_n vfast preset_fast_h vctrl vss sg13_hv_nmos w=2u l=0.45u
Xfast_p vfast preset_fast_hb vctrl vcc sg13_hv_pmos w=4u l=0.45u

* LOOP FILTER
Xr1 vctrl zero vss rppd w=2u l=3.6u b=0 ; 0.5 kohm
Xc1 zero vss cap_cmim w=17.3u l=17.3u ; 0.45 pF
Cwvctrl vctrl vss 5f ; vctrl route to the line bias

.ends filter
