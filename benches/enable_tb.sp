* Enable testbench for the detector and pump: pump_on and cal_on toggled in lock (run with a corner header first on the command line)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/bias.sp
.include circuits/level.sp
.include circuits/pdc.sp
.include circuits/mux.sp
.include circuits/gate.sp
.include circuits/line_bias.sp
.include circuits/pump.sp
.include circuits/filter.sp
.include benches/cml_stand_ins.sp
.include benches/supplies.cir

* In lock cal_on rises at 9 ns and falls at 14 ns, and pump_on falls at 19 ns and rises at 24 ns.
* Once the pump is back, boost_on rises at 59 ns, and at 64 ns pump_on and boost_on fall together.
.param tcal_on=9n tcal_off=14n tpump_off=19n tpump_on=24n tboost_on=59n tboth_off=64n boost0=0

* REFERENCE AND OUTPUT CLOCKS THROUGH 50 OHM, RISING EDGES AT 1 NS + K * TREF
Vrefp refp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50
Voutp outp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 131.25p 312.5p)
Voutn outn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 131.25p 312.5p)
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

* CODES AND CONTROLS, 500 OHM OUTPUTS WITH 100 PS EDGES
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd}
Visolate isolate 0 0
Vpreset_fast preset_fast 0 0
Vmid mid_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Rmid mid_src preset_mid 500
Vcal cal_src 0 pwl(0 0 {tcal_on} 0 {tcal_on+100p} {vdd} {tcal_off} {vdd} {tcal_off+100p} 0)
Rcal cal_src cal_on 500
Vpump pump_src 0 pwl(0 {vdd} {tpump_off} {vdd} {tpump_off+100p} 0 {tpump_on} 0 {tpump_on+100p} {vdd}
+ {tboth_off} {vdd} {tboth_off+100p} 0)
Rpump pump_src pump_on 500
Vboost boost_src 0 pwl(0 {vdd*boost0} {tboost_on} {vdd*boost0} {tboost_on+100p} {vdd} {tboth_off} {vdd}
+ {tboth_off+100p} 0)
Rboost boost_src boost_on 500

* LINE BIAS FOR THE DUMMY MUX, BAND 13 AT 1.3 V
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vband3 band3 0 {vdd}
Vband4 band4 0 0
Vvctrl_line vctrl_line 0 1.3
Vline_on line_on 0 {vdd}
Xline band0 band1 band2 band3 band4 vctrl_line iref_line line_on itail vload vcc vdd vss line_bias

* BLOCKS
Xbias iref_line spare_div2 spare_div34 iref_pdc iref_pump spare_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare2 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare3 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare4 spare_drv spare_drv vss vss npn13G2 Nx=1
Xspare5 spare_conv spare_conv vss vss npn13G2 Nx=1
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc itail vload vcc vdd vss pdc
Xpump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ pump_out iref_pump vcc vdd vss pump
Xfilter pump_out vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k

.options method=gear xmu=0.4 reltol=1e-4 gmin=1e-10 klu
.control
* With -D acquisition on the command line boost_on is high from the start, so that the DN2 tail has
* settled, and pump_on and boost_on fall together at 9 ns.
set stoptime = 70e-9
if $?acquisition
  alterparam boost0 = 1
  alterparam tcal_on = 100e-9
  alterparam tcal_off = 101e-9
  alterparam tpump_off = 102e-9
  alterparam tpump_on = 103e-9
  alterparam tboost_on = 104e-9
  alterparam tboth_off = 9e-9
  reset
  set stoptime = 20e-9
end

save v(vctrl) v(pump_out) v(pump_on) v(cal_on) v(boost_on)
+ v(xpump.dn2_base_p) v(xpump.dn2_base_n) v(xpump.dn1_base_p) v(xpump.dn1_base_n)
+ v(xpump.up_base_p) v(xpump.up_base_n) v(xpump.up_gate) v(xpump.dump_gate)
+ v(xpdc.missn2) v(xpdc.vbb2) v(xpdc.missed_p) v(xpdc.missed_n) v(early_p) v(early_n)
+ @n.xpump.xdn2_tail.nsg13_lv_nmos[ids] @n.xpump.xdn1_tail.nsg13_lv_nmos[ids]
+ @n.xpump.xdrive_tail.nsg13_lv_nmos[ids] @n.xpump.xsource.nsg13_hv_pmos[ids] @n.xpump.xup_out.nsg13_lv_pmos[ids]
+ @n.xpdc.xmw.nsg13_hv_nmos[ids] @n.xpdc.xme.nsg13_hv_nmos[ids]
+ @q.xpump.xdn1_out.qnpn13g2[ic] @q.xpump.xdn2_out.qnpn13g2[ic]
+ @n.xpump.xtrim_source.nsg13_hv_pmos[ids] @n.xpump.xtrim_sink_hv.nsg13_hv_nmos[ids]
+ v(xpump.nbias) v(xpump.pgate) v(xpump.s) v(xpump.trim_gate) v(xpump.dump)

* The trim DAC's gate line needs the 600 ns pseudo-transient to settle.
optran 0 0 0 1n 600n 0
tran 2p $stoptime 0 5p
let stop = $stoptime
* Nothing switches at 14 ns in the acquisition case, so its line shows the noise floor of the method.
if $?acquisition
  compose toggles values 9e-9 14e-9
else
  compose toggles values 9e-9 14e-9 19e-9 24e-9 59e-9 64e-9
end

* PAIRS WHOSE DRIVE COLLAPSES WHILE THEIR TAIL CONDUCTS
* A pair counts as undriven while its two inputs lie within 50 mV (100 mV for the PMOS UP
* switches). Its charge is the tail current integrated over that time, and a step is judged
* against the same window one reference period earlier.
let idn2 = abs(@n.xpump.xdn2_tail.nsg13_lv_nmos[ids])
let idn1 = abs(@n.xpump.xdn1_tail.nsg13_lv_nmos[ids])
let idrv = abs(@n.xpump.xdrive_tail.nsg13_lv_nmos[ids])
let isrc = abs(@n.xpump.xsource.nsg13_hv_pmos[ids])
let iwin = abs(@n.xpdc.xmw.nsg13_hv_nmos[ids])
let q_dn2 = integ((abs(v(xpump.dn2_base_p) - v(xpump.dn2_base_n)) lt 0.05) * idn2)
let q_dn1 = integ((abs(v(xpump.dn1_base_p) - v(xpump.dn1_base_n)) lt 0.05) * idn1)
let q_updrive = integ((abs(v(xpump.up_base_p) - v(xpump.up_base_n)) lt 0.05) * idrv)
let q_upswitch = integ((abs(v(xpump.up_gate) - v(xpump.dump_gate)) lt 0.1) * isrc)
let q_window = integ((abs(v(xpdc.missn2) - v(xpdc.vbb2)) lt 0.05) * iwin)
let vc = v(vctrl)

* CHARGE INTO THE PUMP OUTPUT BY SOURCE
let q_out_up = integ(abs(@n.xpump.xup_out.nsg13_lv_pmos[ids]))
let q_out_dn1 = integ(@q.xpump.xdn1_out.qnpn13g2[ic])
let q_out_dn2 = integ(@q.xpump.xdn2_out.qnpn13g2[ic])
let q_out_trim = integ(abs(@n.xpump.xtrim_source.nsg13_hv_pmos[ids]) - abs(@n.xpump.xtrim_sink_hv.nsg13_hv_nmos[ids]))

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
  foreach pair q_dn2 q_dn1 q_updrive q_upswitch q_window q_out_up q_out_dn1 q_out_dn2 q_out_trim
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

* PER REFERENCE PERIOD: VCTRL 0.4 TO 2.0 NS AFTER THE EDGE, UP AND DN1 CHARGE INTO THE OUTPUT
let k = 1
while k lt (stop - 1e-9) / 2.5e-9 - 0.8
  let w0 = 1e-9 + k * 2.5e-9 + 0.4e-9
  let w1 = w0 + 1.6e-9
  let c0 = 1e-9 + k * 2.5e-9 - 0.3e-9
  let c1 = c0 + 2.5e-9
  let vk = 1e30
  let u0 = 1e30
  let u1 = 1e30
  let d0 = 1e30
  let d1 = 1e30
  meas tran vk avg vc from=$&w0 to=$&w1
  meas tran u0 find q_out_up at=$&c0
  meas tran u1 find q_out_up at=$&c1
  meas tran d0 find q_out_dn1 at=$&c0
  meas tran d1 find q_out_dn1 at=$&c1
  if (vk gt 1e29) | (u0 gt 1e29) | (u1 gt 1e29) | (d0 gt 1e29) | (d1 gt 1e29)
    echo "ERROR: period $&k not measured"
  end
  let up = (u1 - u0) * 1e15
  let dn1 = (d1 - d0) * 1e15
  echo "period=$&k vctrl_v=$&vk up_fc=$&up dn1_fc=$&dn1"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
let trim_gate = v(xpump.trim_gate)
let nbias = v(xpump.nbias)
let pgate = v(xpump.pgate)
wrdata enable.txt vc trim_gate nbias pgate q_out_up q_out_dn1 q_out_dn2 q_out_trim v(pump_out) v(pump_on) v(cal_on) v(boost_on) v(xpump.dn2_base_p) v(xpump.dn2_base_n) v(xpump.up_gate) v(xpump.dump_gate) v(xpdc.missed_p) v(xpdc.missed_n) idn2 isrc
quit
.endc
.end
