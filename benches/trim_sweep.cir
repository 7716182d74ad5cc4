* DETECTOR, PUMP AND FILTER IN LOCK
* CLKOUT is a bench clock whose N-th rising edge meets CLKIN's, as in lock, so any drift of VCTRL
* is the detector's and pump's own offset. SEL and DIV_N follow the divider's timing in lock.
* With boost set, boost_on falls at trelease, and VCTRL must not move.

* REFERENCE AND OUTPUT CLOCKS THROUGH 50 OHM, RISING EDGES AT 1 NS + K * TREF
* CLKOUT has the ring's own levels and slow edges at the corner, because the detector's
* offset depends on the edge shape.
Vrefp refp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50
Voutp outp_src vcc pulse({-ring_low} {-ring_high} {1n-ring_edge/2+skew} {ring_edge} {ring_edge} {156.25p-ring_edge} 312.5p)
Voutn outn_src vcc pulse({-ring_high} {-ring_low} {1n-ring_edge/2+skew} {ring_edge} {ring_edge} {156.25p-ring_edge} 312.5p)
Routp outp_src clkout_p 50
Routn outn_src clkout_n 50

* SEL FROM THE N-TH FALLING EDGE TO THE OVERLAP, DIV_N LOW FOR THE LAST CYCLE
Vselp selp_src vcc pulse(-0.3 0 {1n-156.25p+20p} 20p 20p 170p 2.5n)
Vseln seln_src vcc pulse(0 -0.3 {1n-156.25p+20p} 20p 20p 170p 2.5n)
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100
Vdivp divp_src vcc pulse(0 -0.3 {1n-156.25p+20p} 20p 20p 292.5p 2.5n)
Vdivn divn_src vcc pulse(-0.3 0 {1n-156.25p+20p} 20p 20p 292.5p 2.5n)
Rdivp divp_src divn_p 100
Rdivn divn_src divn_n 100

* CODES AND CONTROLS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vcal_on cal_on 0 0
Vboost_on boost_on 0 pwl(0 {vdd*boost} {trelease} {vdd*boost} {trelease+100p} 0)
Vpump_on pump_on 0 {vdd}
Visolate isolate 0 0
Vpreset_fast preset_fast 0 0
Vmid mid_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Rmid mid_src preset_mid 500
