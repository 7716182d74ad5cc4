.subckt filter in vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss

* ISOLATION
Xisolate_n in isolate_hb vctrl vss sg13_hv_nmos w=12u l=0.45u ng=2
Xisolate_p in isolate_h vctrl vcc sg13_hv_pmos w=24u l=0.45u ng=4

* PRESETS
Xmid_n vmid preset_mid_h vctrl vss sg13_hv_nmos w=2u l=0.45u
Xmid_p vmid preset_mid_hb vctrl vcc sg13_hv_pmos w=4u l=0.45u
Xfast_n vfast preset_fast_h vctrl vss sg13_hv_nmos w=2u l=0.45u
Xfast_p vfast preset_fast_hb vctrl vcc sg13_hv_pmos w=4u l=0.45u

* LOOP FILTER
Xr1 vctrl zero vss rppd w=2u l=3.6u b=0  $ 0.5 kohm
Xc1 zero vss cap_cmim w=17.3u l=17.3u  $ 0.45 pF
Xc2 vctrl vss cap_cmim w=5.5u l=5.5u  $ 0.05 pF, the gates add 0.1 pF more
Cwvctrl vctrl vss 5f  $ vctrl route to the line bias

.ends filter
