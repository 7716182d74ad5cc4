* DETECTOR AND PUMP TRANSFER
* The detector, pump and filter of the trim sweep, with VCTRL held at the lock voltage so that the
* current into the hold source is the charge that the loop would put on the filter. CLKOUT, SEL,
* DIV_N, boost_on and cal_on come from the runner's clock file, which moves the ring's edges from one
* error to the next. CLKIN starts at tstart, so the detector sees no edge before it.

* REFERENCE THROUGH 50 OHM, RISING EDGES AT TSTART + K * TREF
Vrefp refp_src vcc pulse(-0.3 0 {tstart-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {tstart-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* CLKOUT, SEL AND DIV_N THROUGH THE TRIM SWEEP'S IMPEDANCES
Routp outp_src clkout_p 50
Routn outn_src clkout_n 50
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100
Rdivp divp_src divn_p 100
Rdivn divn_src divn_n 100
Rboost boost_src boost_on 500
Rcal cal_src cal_on 500

* CODES AND CONTROLS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd*n8}
Vpump_on pump_on 0 {vdd}
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0
Vpreset_fast preset_fast 0 0

* VCTRL HELD AT THE LOCK VOLTAGE
Vhold vctrl 0 {vlock}
