* CML-to-CMOS converter testbench (run with a corner header first on the command line)
.include circuits/converter.sp
.include benches/drvconv/iref_source.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap xmu=0.4

* SUPPLIES
Vvcc vcc 0 {vcc}
Vvcc_src vcc_src 0 {vcc}
Vvdd vdd 0 {vdd}
Vvdd_logic vdd_logic 0 {vdd}
Vvss vss 0 0
Xiref iref vcc_src vss iref_source

* CLKIN THROUGH 50 OHM, RISING EDGES AT 1 NS + K * 2.5 NS
Vclkp clkp_src 0 pulse({vcc-0.3} {vcc} {1n-12.5p} 25p 25p 1.225n 2.5n)
Vclkn clkn_src 0 pulse({vcc} {vcc-0.3} {1n-12.5p} 25p 25p 1.225n 2.5n)
Rclkp clkp_src clkin_p 50
Rclkn clkn_src clkin_n 50

* SAMPLER BITS THROUGH 100 OHM, 80 PS AFTER CLKIN RISES
* EARLY alternates every period, INWIN repeats 1 1 0.
Vearlyp earlyp_src 0 pulse({vcc-0.3} {vcc} {1.08n-12.5p} 25p 25p 2.475n 5n)
Vearlyn earlyn_src 0 pulse({vcc} {vcc-0.3} {1.08n-12.5p} 25p 25p 2.475n 5n)
Vinwinp inwinp_src 0 pulse({vcc-0.3} {vcc} {1.08n-12.5p} 25p 25p 4.975n 7.5n)
Vinwinn inwinn_src 0 pulse({vcc} {vcc-0.3} {1.08n-12.5p} 25p 25p 4.975n 7.5n)
Rearlyp earlyp_src early_p 100
Rearlyn earlyn_src early_n 100
Rinwinp inwinp_src inwin_p 100
Rinwinn inwinn_src inwin_n 100

* RESET RELEASED AT 6 NS
Vrst rst_n 0 pwl(0 0 6n 0 6.05n {vdd})

Xdut clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref 0 vcc vdd vss converter

* LOGIC STAND-IN: FLIP-FLOPS READING THE BITS ON CLK
Xread_early early_read early_read_n clk early_q rst_n vdd_logic vss sg13g2_dfrbp_1
Xread_inwin inwin_read inwin_read_n clk inwin_q rst_n vdd_logic vss sg13g2_dfrbp_1
Cclk clk 0 20f ; clock tree input

.control
set noaskquit

* Plain Newton fails on the four bistable latches at some corners, so the operating point is found by a supply ramp.
optran 0 0 0 100p 2n 0
tran 5p 70n 0 8p
let vhalf = vdd/2
let ediff = v(early_p) - v(early_n)
let idiff = v(inwin_p) - v(inwin_n)

* CLK PERIOD, DUTY AND LEVELS OVER THE LAST FOUR CYCLES
meas tran tr1 when v(clk)=vhalf rise=2
meas tran tr5 when v(clk)=vhalf rise=6
meas tran tf5 when v(clk)=vhalf fall=6
let clk_period_ns = (tr5 - tr1)*1e9/4
let clk_mhz = 1e3/clk_period_ns
let clk_duty = (tf5 - tr5)/((tr5 - tr1)/4)
meas tran clk_high max v(clk) from=30n to=70n
meas tran clk_low min v(clk) from=30n to=70n
echo "clk_mhz = $&clk_mhz"
echo "clk_duty = $&clk_duty"
echo "clk_high_v = $&clk_high  clk_low_v = $&clk_low"

* CLK RISING EDGE AFTER THE CLKIN RISING EDGE THAT MAKES IT
meas tran tclkin when v(clkin_p)=v(clkin_n) rise=1 td=tr5-2.4n
let clk_delay_ps = (tr5 - tclkin)*1e12
echo "clk_delay_ps = $&clk_delay_ps"

* BIT DELAY FROM THE CLKIN FALLING EDGE
meas tran tck_fall when v(clkin_p)=v(clkin_n) fall=1 td=40n
meas tran te when v(early_q)=vhalf cross=1 td=tck_fall
let early_delay_ps = (te - tck_fall)*1e12
echo "early_q_delay_ps = $&early_delay_ps (from the CLKIN falling edge)"
meas tran eq_high max v(early_q) from=30n to=70n
meas tran eq_low min v(early_q) from=30n to=70n
echo "early_q_high_v = $&eq_high  early_q_low_v = $&eq_low"

* MARGINS AT THE LOGIC, EARLY_Q TOGGLES ONCE PER REFERENCE PERIOD
meas tran tnext when v(early_q)=vhalf cross=1 td=tr5
let hold_ns = (tnext - tr5)*1e9
let setup_ns = 2.5 - hold_ns
echo "logic_hold_ns = $&hold_ns  logic_setup_ns = $&setup_ns"

* EVERY BIT, ONE PER REFERENCE PERIOD
let errors = 0
let k = 2
while k < 27
  let t_in = 1n + k*2.5n + 1n
  let t_out = 1n + k*2.5n + 2.4n
  meas tran ein find ediff at=$&t_in
  meas tran iin find idiff at=$&t_in
  meas tran eout find v(early_q) at=$&t_out
  meas tran iout find v(inwin_q) at=$&t_out
  if (ein > 0) ne (eout > vhalf)
    let errors = errors + 1
  end
  if (iin > 0) ne (iout > vhalf)
    let errors = errors + 1
  end
  let k = k + 1
end
echo "bit_errors = $&errors"

* HOT CEILING AND COLD FLOOR
let vce_max = 0
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.dump)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.ck_p)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.ck_n)))
let vce_max = max(vce_max, vecmax(v(xdut.em_n)-v(xdut.em_d)))
let vce_max = max(vce_max, vecmax(v(xdut.em_p)-v(xdut.em_d)))
let vce_max = max(vce_max, vecmax(v(xdut.em_n)-v(xdut.em_h)))
let vce_max = max(vce_max, vecmax(v(xdut.em_p)-v(xdut.em_h)))
let vce_max = max(vce_max, vecmax(v(xdut.em_d)-v(xdut.em_t)))
let vce_max = max(vce_max, vecmax(v(xdut.em_h)-v(xdut.em_t)))
let vce_max = max(vce_max, vecmax(v(xdut.es_n)-v(xdut.es_d)))
let vce_max = max(vce_max, vecmax(v(xdut.es_p)-v(xdut.es_d)))
let vce_max = max(vce_max, vecmax(v(xdut.es_n)-v(xdut.es_h)))
let vce_max = max(vce_max, vecmax(v(xdut.es_p)-v(xdut.es_h)))
let vce_max = max(vce_max, vecmax(v(xdut.es_d)-v(xdut.es_t)))
let vce_max = max(vce_max, vecmax(v(xdut.es_h)-v(xdut.es_t)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.ef_p)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.ef_n)))
let vce_max = max(vce_max, vecmax(v(xdut.im_n)-v(xdut.im_d)))
let vce_max = max(vce_max, vecmax(v(xdut.im_p)-v(xdut.im_d)))
let vce_max = max(vce_max, vecmax(v(xdut.im_n)-v(xdut.im_h)))
let vce_max = max(vce_max, vecmax(v(xdut.im_p)-v(xdut.im_h)))
let vce_max = max(vce_max, vecmax(v(xdut.im_d)-v(xdut.im_t)))
let vce_max = max(vce_max, vecmax(v(xdut.im_h)-v(xdut.im_t)))
let vce_max = max(vce_max, vecmax(v(xdut.is_n)-v(xdut.is_d)))
let vce_max = max(vce_max, vecmax(v(xdut.is_p)-v(xdut.is_d)))
let vce_max = max(vce_max, vecmax(v(xdut.is_n)-v(xdut.is_h)))
let vce_max = max(vce_max, vecmax(v(xdut.is_p)-v(xdut.is_h)))
let vce_max = max(vce_max, vecmax(v(xdut.is_d)-v(xdut.is_t)))
let vce_max = max(vce_max, vecmax(v(xdut.is_h)-v(xdut.is_t)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.if_p)))
let vce_max = max(vce_max, vecmax(v(vcc)-v(xdut.if_n)))
let vce_max = max(vce_max, vecmax(v(xdut.cc_c)-v(xdut.cc_t)))
let vce_max = max(vce_max, vecmax(v(xdut.dump)-v(xdut.cc_t)))
let vce_max = max(vce_max, vecmax(v(xdut.ec_c)-v(xdut.ec_t)))
let vce_max = max(vce_max, vecmax(v(xdut.dump)-v(xdut.ec_t)))
let vce_max = max(vce_max, vecmax(v(xdut.ic_c)-v(xdut.ic_t)))
let vce_max = max(vce_max, vecmax(v(xdut.dump)-v(xdut.ic_t)))
let tail_min = 10
let tail_min = min(tail_min, vecmin(v(xdut.em_t)))
let tail_min = min(tail_min, vecmin(v(xdut.es_t)))
let tail_min = min(tail_min, vecmin(v(xdut.im_t)))
let tail_min = min(tail_min, vecmin(v(xdut.is_t)))
let tail_min = min(tail_min, vecmin(v(xdut.cc_t)))
let tail_min = min(tail_min, vecmin(v(xdut.ec_t)))
let tail_min = min(tail_min, vecmin(v(xdut.ic_t)))
echo "npn_vce_max_v = $&vce_max  tail_vds_min_v = $&tail_min"

* SUPPLY CURRENTS
meas tran ivcc avg i(Vvcc) from=10n to=70n
meas tran ivdd avg i(Vvdd) from=10n to=70n
let ivcc_ma = -1000*ivcc
let ivdd_ua = -1e6*ivdd
echo "converter_ivcc_ma = $&ivcc_ma"
echo "converter_ivdd_ua = $&ivdd_ua"
.endc
.end
