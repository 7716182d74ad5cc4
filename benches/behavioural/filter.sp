.subckt filter in vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vmid vfast
+ vcc vdd vss

* GATES
Sisolate in vctrl isolate_hb isolate_h gate
Smid vctrl vmid preset_mid_h preset_mid_hb gate
Sfast vctrl vfast preset_fast_h preset_fast_hb gate
Cwin in vss 10f

* LOOP FILTER
R1 vctrl zero 500
C1 zero vss 0.5p
C2 vctrl vss 0.1p

.model gate sw(vt=0 vh=0.2 ron=1k roff=1e12)
.ends filter
