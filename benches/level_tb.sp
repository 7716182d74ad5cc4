* level shifter testbench
.include circuits/level.sp

* SUPPLIES
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* INPUTS
* All five inputs switch together, 50 ps edges behind 100 ohm.
Vin src 0 pulse(0 {vdd} 2n 50p 50p 10n 24n)
Rin1 src swap 100
Rin2 src n8 100
Rin3 src isolate 100
Rin4 src preset_mid 100
Rin5 src preset_fast 100

Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd 0 level

* LOADS
* Each output sees the gates of one hv transmission gate and 10 fF of wire.
* The isolation gate is six times the size of the preset gates.
.subckt gateload h hb vcc wn=2u wp=4u
Xn 0 h 0 0 sg13_hv_nmos w={wn} l=0.45u ng=1
Xp vcc hb vcc vcc sg13_hv_pmos w={wp} l=0.45u ng=1
Cwh h 0 10f
Cwhb hb 0 10f
.ends
Xl1 swap_h swap_hb vcc gateload
Xl2 n8_h n8_hb vcc gateload
Xl3 isolate_h isolate_hb vcc gateload wn=12u wp=24u
Xl4 preset_mid_h preset_mid_hb vcc gateload
Xl5 preset_fast_h preset_fast_hb vcc gateload

.options method=trap noinit
.control
tran 2p 26n 0 5p
let vh = v(vcc)[0] / 2
let vi = v(vdd)[0] / 2
let v10 = v(vcc)[0] * 0.1
let v90 = v(vcc)[0] * 0.9
echo "channel tpd_h_rise_ps tpd_h_fall_ps tpd_hb_fall_ps tpd_hb_rise_ps t_h_rise_ps t_h_fall_ps h_high_v h_low_v hb_high_v hb_low_v"
foreach c swap n8 isolate preset_mid preset_fast
  meas tran ti_r when v(src)=vi rise=1
  meas tran ti_f when v(src)=vi fall=1
  meas tran to_r when v({$c}_h)=vh rise=1
  meas tran to_f when v({$c}_h)=vh fall=1
  meas tran tb_f when v({$c}_hb)=vh fall=1
  meas tran tb_r when v({$c}_hb)=vh rise=1
  meas tran t10r when v({$c}_h)=v10 rise=1
  meas tran t90r when v({$c}_h)=v90 rise=1
  meas tran t90f when v({$c}_h)=v90 fall=1
  meas tran t10f when v({$c}_h)=v10 fall=1
  meas tran hh find v({$c}_h) at=11n
  meas tran hl find v({$c}_h) at=25n
  meas tran bh find v({$c}_hb) at=25n
  meas tran bl find v({$c}_hb) at=11n
  let d1 = (to_r - ti_r) * 1e12
  let d2 = (to_f - ti_f) * 1e12
  let d3 = (tb_f - ti_r) * 1e12
  let d4 = (tb_r - ti_f) * 1e12
  let e1 = (t90r - t10r) * 1e12
  let e2 = (t10f - t90f) * 1e12
  echo "$c $&d1 $&d2 $&d3 $&d4 $&e1 $&e2 $&hh $&hl $&bh $&bl"
end
meas tran icc_high avg i(vcc) from=10n to=11.5n
meas tran icc_low avg i(vcc) from=23n to=25.5n
meas tran idd_high avg i(vdd) from=10n to=11.5n
meas tran idd_low avg i(vdd) from=23n to=25.5n
meas tran icc_peak min i(vcc)
let ich = -icc_high * 1e9
let icl = -icc_low * 1e9
let idh = -idd_high * 1e9
let idl = -idd_low * 1e9
echo "static_icc_inputs_high_na = $&ich"
echo "static_icc_inputs_low_na = $&icl"
echo "static_idd_inputs_high_na = $&idh"
echo "static_idd_inputs_low_na = $&idl"
.endc
.end
