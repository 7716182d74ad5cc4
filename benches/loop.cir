* CLOSED LOOP BODY
* Times come from the runner: thold (divider released), tclose (pump on, preset off), tboost (boost off)
* and tstep (reference phase step).
* The pump stays off until the first injected edge after the divider's release has passed, because while
* SEL is held the window opens on CLKOUT alone and DN1 would run for most of a reference period.

* REFERENCE THROUGH 50 OHM, RISING EDGES AT 1 NS + K * 2.5 NS
* Smooth edges of about 20 ps, because under trap a PWL corner can stop the ring with a timestep too
* small. The phase steps by tstep_size at tstep, spread over 20 ps in the middle of a low half period.
Bphase phase 0 v = {tstep_size}*(0.5+0.5*tanh((time-{tstep})/20p))
Brefp refp_src vcc v = -0.15 + 0.15*tanh(32*sin(2*pi*400e6*(time - 1n - v(phase))))
Brefn refn_src vcc v = -0.15 - 0.15*tanh(32*sin(2*pi*400e6*(time - 1n - v(phase))))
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

* STATIC CONTROLS
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vcal_on cal_on 0 0
Vline_on line_on 0 {vdd}
Vdivider_on divider_on 0 {vdd}
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0

* SEQUENCE FROM THE LOGIC, 500 OHM OUTPUTS
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 500
Vhold hold_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0)
Rhold hold_src hold 500
Vfast fast_src 0 pwl(0 {vdd} {tclose} {vdd} {tclose+100p} 0)
Rfast fast_src preset_fast 500
Vpump pump_src 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd})
Rpump pump_src pump_on 500
Vboost boost_src 0 pwl(0 {vdd} {tboost} {vdd} {tboost+100p} 0)
Rboost boost_src boost_on 500

* IP AND CLOCK LOAD
Xdut clkin_p clkin_n out_p out_n band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5
+ swap n8 cal_on boost_on pump_on line_on divider_on hold isolate preset_mid preset_fast
+ rst_n clk early_q inwin_q vcc vdd vss mdll
Cload_p out_p 0 200f
Cload_n out_n 0 200f
