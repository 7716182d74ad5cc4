MDLL closed loop at 3.2 GHz, N = 8, behavioural blocks

.include build/corners/tt_27C.spice
.include circuits/mdll.sp
.include benches/behavioural/ring.sp

* BLOCKS
.include benches/behavioural/mux.sp
.include benches/behavioural/delay.sp
.include benches/behavioural/line_bias.sp
.include benches/behavioural/div2.sp
.include benches/behavioural/div34.sp
.include benches/behavioural/pdc.sp
.include benches/behavioural/pump.sp
.include benches/behavioural/filter.sp
.include benches/behavioural/bias.sp
.include benches/behavioural/level.sp
.include benches/behavioural/driver.sp
.include benches/behavioural/converter.sp

* SUPPLIES
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* REFERENCE
* 400 MHz at CML levels with 25 ps edges behind 50 ohm per side, first rising edge at 1 ns
Vclkin_p clkin_src_p 0 pulse({vcc-0.3} {vcc} 1n 25p 25p 1.225n 2.5n)
Vclkin_n clkin_src_n 0 pulse({vcc} {vcc-0.3} 1n 25p 25p 1.225n 2.5n)
Rclkin_p clkin_src_p clkin_p 50
Rclkin_n clkin_src_n clkin_n 50

* CONTROLS
* Band 16 and trim 32 unless python3 -m mdllclock.behavioural sets others, N = 8. hold and preset_fast
* are released at 5 ns, boost_on after 16 reference periods.
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vcal_on cal_on 0 0
Vpump_on pump_on 0 {vdd}
Vline_on line_on 0 {vdd}
Vdivider_on divider_on 0 {vdd}
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0
Vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Vpreset_fast preset_fast 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Vboost_on boost_on 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Vrst_n rst_n 0 pwl(0 0 2n 0 2.05n {vdd})

* DEVICE UNDER TEST
Xdut clkin_p clkin_n out_p out_n band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5
+ swap n8 cal_on boost_on pump_on line_on divider_on hold isolate preset_mid preset_fast
+ rst_n clk early_q inwin_q vcc vdd 0 mdll

* LOAD
Cload_p out_p 0 200f
Cload_n out_n 0 200f

* The default reltol leaves about 2 ps of numerical phase noise on the free-running ring in every
* reference period, which is close to the period-error limit, so it is tightened here.
.options method=trap reltol=1e-4
.tran 1p 127n 0 5p

.control
* The stand-ins' latches and rings make the plain op fragile next to some transistor blocks. If the
* usual steps fail, the pseudo-transient op then runs in 10 ps steps over 3 ns, with the ring held
* on CLKIN by hold.
optran 1 1 1 10p 3n 0
set wr_singlescale
set wr_vecnames
* The default nine digits cannot tell apart the shortest time steps near a breakpoint.
set numdgt=16
run
rusage time
* The injected edge is the falling crossing of out that follows each rising crossing of clkin by
* half an output period plus the driver delay.
let out = v(out_p)-v(out_n)
let clkin = v(clkin_p)-v(clkin_n)
let vctrl = v(xdut.vctrl)
let ivcc = i(vvcc)
let ivdd = i(vvdd)
wrdata loop_waves.txt out clkin vctrl ivcc ivdd
.endc
.end
