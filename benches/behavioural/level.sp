.subckt level swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss

* SHIFTERS
Bswap_h swap_h_s vss V='v(vcc,vss)*0.5*(1+tanh((v(swap,vss)-0.5*v(vdd,vss))/0.03))'
Bswap_hb swap_hb_s vss V='v(vcc,vss)*0.5*(1-tanh((v(swap,vss)-0.5*v(vdd,vss))/0.03))'
Bn8_h n8_h_s vss V='v(vcc,vss)*0.5*(1+tanh((v(n8,vss)-0.5*v(vdd,vss))/0.03))'
Bn8_hb n8_hb_s vss V='v(vcc,vss)*0.5*(1-tanh((v(n8,vss)-0.5*v(vdd,vss))/0.03))'
Bisolate_h isolate_h_s vss V='v(vcc,vss)*0.5*(1+tanh((v(isolate,vss)-0.5*v(vdd,vss))/0.03))'
Bisolate_hb isolate_hb_s vss V='v(vcc,vss)*0.5*(1-tanh((v(isolate,vss)-0.5*v(vdd,vss))/0.03))'
Bmid_h preset_mid_h_s vss V='v(vcc,vss)*0.5*(1+tanh((v(preset_mid,vss)-0.5*v(vdd,vss))/0.03))'
Bmid_hb preset_mid_hb_s vss V='v(vcc,vss)*0.5*(1-tanh((v(preset_mid,vss)-0.5*v(vdd,vss))/0.03))'
Bfast_h preset_fast_h_s vss V='v(vcc,vss)*0.5*(1+tanh((v(preset_fast,vss)-0.5*v(vdd,vss))/0.03))'
Bfast_hb preset_fast_hb_s vss V='v(vcc,vss)*0.5*(1-tanh((v(preset_fast,vss)-0.5*v(vdd,vss))/0.03))'

* EDGES
Rswap_h swap_h_s swap_h 5k
Rswap_hb swap_hb_s swap_hb 5k
Rn8_h n8_h_s n8_h 5k
Rn8_hb n8_hb_s n8_hb 5k
Risolate_h isolate_h_s isolate_h 5k
Risolate_hb isolate_hb_s isolate_hb 5k
Rmid_h preset_mid_h_s preset_mid_h 5k
Rmid_hb preset_mid_hb_s preset_mid_hb 5k
Rfast_h preset_fast_h_s preset_fast_h 5k
Rfast_hb preset_fast_hb_s preset_fast_hb 5k
Cswap_h swap_h vss 20f
Cswap_hb swap_hb vss 20f
Cn8_h n8_h vss 20f
Cn8_hb n8_hb vss 20f
Cisolate_h isolate_h vss 20f
Cisolate_hb isolate_hb vss 20f
Cmid_h preset_mid_h vss 20f
Cmid_hb preset_mid_hb vss 20f
Cfast_h preset_fast_h vss 20f
Cfast_hb preset_fast_hb vss 20f
.ends level
