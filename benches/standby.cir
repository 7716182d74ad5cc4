* STANDBY BODY
* Line, divider and pump off, filter isolated, SEL held high, codes kept, CLKIN running.
* isolate falls at twake, which powers the detector, the driver and the preset buffers again.

* REFERENCE THROUGH 50 OHM
Vrefp refp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* CODES
Vband0 band0 0 {vdd*band0}
Vband1 band1 0 {vdd*band1}
Vband2 band2 0 {vdd*band2}
Vband3 band3 0 {vdd*band3}
Vband4 band4 0 {vdd*band4}
Vtrim0 trim0 0 {vdd*trim0}
Vtrim1 trim1 0 {vdd*trim1}
Vtrim2 trim2 0 {vdd*trim2}
Vtrim3 trim3 0 {vdd*trim3}
Vtrim4 trim4 0 {vdd*trim4}
Vtrim5 trim5 0 {vdd*trim5}

* STANDBY CONTROLS
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vcal_on cal_on 0 0
Vboost_on boost_on 0 0
Vpump_on pump_on 0 0
Vline_on line_on 0 0
Vdivider_on divider_on 0 0
Vhold hold 0 {vdd}
Visolate isolate_src 0 pwl(0 {vdd} {twake} {vdd} {twake+100p} 0)
Risolate isolate_src isolate 500
Vpreset_mid preset_mid 0 0
Vpreset_fast preset_fast 0 0
Vrst_n rst_n 0 {vdd}

* IP AND CLOCK LOAD
Xdut clkin_p clkin_n out_p out_n band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5
+ swap n8 cal_on boost_on pump_on line_on divider_on hold isolate preset_mid preset_fast
+ rst_n clk early_q inwin_q vcc vdd vss mdll
Cload_p out_p 0 200f
Cload_n out_n 0 200f
