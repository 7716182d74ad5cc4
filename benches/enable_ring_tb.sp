* Enable testbench for the ring and divider: line_on and divider_on toggled in lock (run with a corner header first on the command line)
.include circuits/mux.sp
.include circuits/delay.sp
.include circuits/gate.sp
.include circuits/line_bias.sp
.include circuits/ring.sp
.include circuits/bias.sp
.include circuits/level.sp
.include circuits/div2.sp
.include circuits/div34.sp
.include circuits/pdc.sp
.include circuits/filter.sp
.include benches/cml_stand_ins.sp
.include benches/supplies.cir

* BAND OF THE LOOP'S LOCK AT EACH CORNER, PICKED FROM THE SUPPLY
.param band={vcc < 2.45 ? 31 : vcc > 2.55 ? 3 : 14}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16)}
.param thold=7.9n tclose=11.5n tisolate=37n tline_off=44n tline_on=49n tdiv_off=54n tdiv_on=59n

* REFERENCE THROUGH 50 OHM, RISING EDGES AT 1 NS + K * 2.5 NS
Vrefp refp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* CODES AND CONTROLS, 500 OHM OUTPUTS WITH 100 PS EDGES
* VCTRL is preset to vmid, the divider is released at thold, and an ideal pump of 400 uA on the
* detector's UP and DN1 closes the loop at tclose, after the first injected edge. At tisolate the
* pump stops and the filter is isolated, so VCTRL is then held by the filter alone, as in standby.
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vcal_on cal_on 0 0
Vpump_on pump_on 0 {vdd}
Viso iso_src 0 pwl(0 0 {tisolate} 0 {tisolate+100p} {vdd})
Riso iso_src isolate 500
Vpreset_fast preset_fast 0 0
Vmid mid_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Rmid mid_src preset_mid 500
Vclose close 0 pwl(0 0 {tclose} 0 {tclose+100p} 1 {tisolate-200p} 1 {tisolate-100p} 0)
Rkeep pump_out vmid 10meg
Bpump 0 pump_out I = v(close) * 400u * (tanh((v(up_p) - v(up_n)) / 0.02) - tanh((v(dn1_p) - v(dn1_n)) / 0.02)) / 2
Vhold hold_src 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0)
Rhold hold_src hold 500
Vline line_src 0 pwl(0 {vdd} {tline_off} {vdd} {tline_off+100p} 0 {tline_on} 0 {tline_on+100p} {vdd})
Rline line_src line_on 500
Vdiv div_src 0 pwl(0 {vdd} {tdiv_off} {vdd} {tdiv_off+100p} 0 {tdiv_on} 0 {tdiv_on+100p} {vdd})
Rdiv div_src divider_on 500

* BLOCKS
Xbias iref_line iref_div2 iref_div34 iref_pdc spare_pump spare_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare1 spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare2 spare_drv spare_drv vss vss npn13G2 Nx=1
Xspare3 spare_conv spare_conv vss vss npn13G2 Nx=1
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ itail vload vcc vdd vss ring
Xdiv2 clkout_p clkout_n half_p half_n hold iref_div2 divider_on vcc vdd vss div2
Xdiv34 clkout_p clkout_n half_p half_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref_div34 divider_on vcc vdd vss div34
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc itail vload vcc vdd vss pdc
Xfilter pump_out vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter

* LOADS: PUMP AND CONVERTER INPUTS, DRIVER AND CONVERTER ON THE CLOCKS
Xload_up up_p up_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn1 dn1_p dn1_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn2 dn2_p dn2_n vcc vss pair_load rload=600 rtail=1.6k
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k
Xload_driver clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xload_conv clkin_p clkin_n vcc vss pair_load rload=600 rtail=1.6k

.options method=gear xmu=0.4 reltol=1e-4 gmin=1e-10 klu
* The dividers and detector need the careful start of the whole IP: 100 ps steps at tight tolerances.
.options abstol=1e-13 chgtol=1e-16
.control
optran 0 0 0 100p 200n 0
save v(vctrl) v(clkin_p) v(clkin_n) v(line_on) v(divider_on) v(clkout_p) v(clkout_n) v(sel_p) v(sel_n) v(divn_p) v(divn_n)
+ v(up_p) v(up_n) v(dn1_p) v(dn1_n) v(xring.xmux.shift_p) v(xring.xmux.shift_n) v(xring.mux_p) v(xring.mux_n)
+ v(xring.d1_p) v(xring.d1_n) v(xpdc.cko_p) v(xpdc.cko_n) v(xdiv2.ck_p) v(xdiv2.ck_n)
+ @n.xring.xmux.xt.nsg13_hv_nmos[ids] @n.xring.xd1.xt.nsg13_hv_nmos[ids] @n.xring.xd2.xt.nsg13_hv_nmos[ids]
+ @n.xpdc.xmw.nsg13_hv_nmos[ids] @n.xpdc.xmd.nsg13_hv_nmos[ids] @n.xpdc.xmo.nsg13_hv_nmos[ids]
+ @n.xdiv2.xmt.nsg13_hv_nmos[ids]
let stop = 66e-9
tran 2p $&stop 0 5p

* PAIRS WHOSE DRIVE COLLAPSES WHILE THEIR TAIL CONDUCTS
* A pair counts as undriven while its two inputs lie within 50 mV. Its charge is the tail current
* integrated over that time, and a toggle is judged against the same window one period earlier.
let imux = abs(@n.xring.xmux.xt.nsg13_hv_nmos[ids])
let id1 = abs(@n.xring.xd1.xt.nsg13_hv_nmos[ids])
let id2 = abs(@n.xring.xd2.xt.nsg13_hv_nmos[ids])
let iwin = abs(@n.xpdc.xmw.nsg13_hv_nmos[ids])
let idn1 = abs(@n.xpdc.xmd.nsg13_hv_nmos[ids])
let idum = abs(@n.xpdc.xmo.nsg13_hv_nmos[ids])
let idiv2 = abs(@n.xdiv2.xmt.nsg13_hv_nmos[ids])
let q_mux_sel = integ((abs(v(xring.xmux.shift_p) - v(xring.xmux.shift_n)) lt 0.05) * imux)
let q_mux_a = integ((abs(v(clkout_p) - v(clkout_n)) lt 0.05) * imux)
let q_d1 = integ((abs(v(xring.mux_p) - v(xring.mux_n)) lt 0.05) * id1)
let q_d2 = integ((abs(v(xring.d1_p) - v(xring.d1_n)) lt 0.05) * id2)
let q_win_divn = integ((abs(v(divn_p) - v(divn_n)) lt 0.05) * iwin)
let q_win_sel = integ((abs(v(sel_p) - v(sel_n)) lt 0.05) * iwin)
let q_dummy_a = integ((abs(v(clkout_p) - v(clkout_n)) lt 0.05) * idum)
let q_pd_dn1 = integ((abs(v(xpdc.cko_p) - v(xpdc.cko_n)) lt 0.05) * idn1)
let q_div2_clock = integ((abs(v(xdiv2.ck_p) - v(xdiv2.ck_n)) lt 0.05) * idiv2)
let upw = integ((v(up_p) - v(up_n)) gt 0)
let dn1w = integ((v(dn1_p) - v(dn1_n)) gt 0)
let vc = v(vctrl)
let clkin = v(clkin_p) - v(clkin_n)
let clkout = v(clkout_p) - v(clkout_n)
let sel = v(sel_p) - v(sel_n)

compose toggles values 44e-9 49e-9 54e-9 59e-9
let nt = length(toggles)
let it = 0
while it lt nt
  let t = toggles[it]
  let a0 = t - 2.5e-9 - 0.1e-9
  let a1 = t - 2.5e-9 + 1.5e-9
  let b0 = t - 0.1e-9
  let b1 = t + 1.5e-9
  let p0 = t - 5e-9 - 0.1e-9
  let p1 = t - 5e-9 + 1.5e-9
  let vprev = 1e30
  let vbefore = 1e30
  let vafter = 1e30
  meas tran vprev avg vc from=$&p0 to=$&p1
  meas tran vbefore avg vc from=$&a0 to=$&a1
  meas tran vafter avg vc from=$&b0 to=$&b1
  if (vprev gt 1e29) | (vbefore gt 1e29) | (vafter gt 1e29)
    echo "ERROR: VCTRL windows of the toggle at $&t not measured"
  end
  let step = ((vafter - vbefore) - (vbefore - vprev)) * 1e3
  let drift = (vbefore - vprev) * 1e3
  let tns = t * 1e9
  echo "toggle_ns=$&tns vctrl_v=$&vbefore vctrl_step_mv=$&step drift_before_mv=$&drift"
  let a2 = a0 + 2.5e-9
  let b2 = b0 + 2.5e-9
  foreach pair q_mux_sel q_mux_a q_d1 q_d2 q_win_divn q_win_sel q_dummy_a q_pd_dn1 q_div2_clock
    let qa0 = 1e30
    let qa1 = 1e30
    let qb0 = 1e30
    let qb1 = 1e30
    meas tran qa0 find $pair at=$&a0
    meas tran qa1 find $pair at=$&a2
    meas tran qb0 find $pair at=$&b0
    meas tran qb1 find $pair at=$&b2
    if (qa0 gt 1e29) | (qa1 gt 1e29) | (qb0 gt 1e29) | (qb1 gt 1e29)
      echo "ERROR: $pair at the toggle at $&t not measured"
    end
    let normal = (qa1 - qa0) * 1e15
    let across = (qb1 - qb0) * 1e15
    echo "toggle_ns=$&tns $pair normal_fc=$&normal across_fc=$&across"
  end
  let it = it + 1
end

* SEL TIMING FROM THE DIVIDER IN LOCK, BEFORE THE TOGGLES
let k = 11
while k le 13
  let tnom = 1e-9 + k * 2.5e-9 - 100e-12
  let tearly = tnom - 300e-12
  let tin = 1e30
  let tsr = 1e30
  let tsf = 1e30
  let tfn = 1e30
  meas tran tin when clkin=0 rise=1 td=$&tnom
  meas tran tsr when sel=0 rise=1 td=$&tearly
  meas tran tsf when sel=0 fall=1 td=$&tin
  meas tran tfn when clkout=0 fall=1 td=$&tearly
  if (tin gt 1e29) | (tsr gt 1e29) | (tsf gt 1e29) | (tfn gt 1e29)
    echo "ERROR: SEL timing of reference period $&k not measured"
  end
  let rise_after_fall = (tsr - tfn) * 1e12
  let rise_before_clkin = (tin - tsr) * 1e12
  let fall_after_clkin = (tsf - tin) * 1e12
  echo "ref=$&k sel_rise_after_nth_fall_ps=$&rise_after_fall sel_rise_before_clkin_ps=$&rise_before_clkin sel_fall_after_clkin_ps=$&fall_after_clkin"
  let k = k + 1
end

* PER REFERENCE PERIOD: VCTRL, UP AND DN1 WIDTHS, CLKOUT CYCLES
let k = 1
while k lt 26
  let w0 = 1e-9 + k * 2.5e-9 - 0.3e-9
  let w1 = w0 + 2.5e-9
  let v0 = w0 + 0.7e-9
  let v1 = v0 + 1.6e-9
  let vk = 1e30
  let u0 = 1e30
  let u1 = 1e30
  let d0 = 1e30
  let d1 = 1e30
  meas tran vk avg vc from=$&v0 to=$&v1
  meas tran u0 find upw at=$&w0
  meas tran u1 find upw at=$&w1
  meas tran d0 find dn1w at=$&w0
  meas tran d1 find dn1w at=$&w1
  if (vk gt 1e29) | (u0 gt 1e29) | (u1 gt 1e29) | (d0 gt 1e29) | (d1 gt 1e29)
    echo "ERROR: period $&k not measured"
  end
  let up = (u1 - u0) * 1e12
  let dn1 = (d1 - d0) * 1e12
  echo "period=$&k vctrl_v=$&vk up_ps=$&up dn1_ps=$&dn1"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
let shift = v(xring.xmux.shift_p) - v(xring.xmux.shift_n)
wrdata enable_ring.txt vc clkout sel shift v(line_on) v(divider_on) imux v(up_p) v(up_n) v(dn1_p) v(dn1_n)
quit
.endc
.end
