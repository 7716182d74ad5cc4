* Charge pump and loop filter testbench (run with a corner header first on the command line)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/pump.sp
.include circuits/filter.sp

.param tup=1n wup=30p tdn=1n wdn=30p edge=25p period=2.5n
.param vforce=1.3

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref_dc vcc iref_dc 100u
Iref_tr vcc iref_tr 100u

* CONTROLS
Von pump_on 0 {vdd}
Vboost boost_on 0 0
Von_dc pump_on_dc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vboost_dc boost_on_dc 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}
Viso_h iso_h 0 pulse(0 0 0 1n 1n 1 2)
Viso_hb iso_hb 0 pulse({vcc} {vcc} 0 1n 1n 1 2)
Vmid_h mid_h 0 pulse(0 0 0 1n 1n 1 2)
Vmid_hb mid_hb 0 pulse({vcc} {vcc} 0 1n 1n 1 2)
Vmid vmid 0 1.3
Vfast vfast 0 1.75
Vlow low 0 0
Vhigh high 0 {vcc}

* DC PUMP, OUT FORCED
Vupp_dc up_p_dc 0 {vcc-0.3}
Vupn_dc up_n_dc 0 {vcc}
Vd1p_dc dn1_p_dc 0 {vcc-0.3}
Vd1n_dc dn1_n_dc 0 {vcc}
Vd2p_dc dn2_p_dc 0 {vcc-0.3}
Vd2n_dc dn2_n_dc 0 {vcc}
Vforce out_dc 0 {vforce}
Vcc_dc vcc_dc 0 {vcc}
Vdd_dc vdd_dc 0 {vdd}
Xpump_dc up_p_dc up_n_dc dn1_p_dc dn1_n_dc dn2_p_dc dn2_n_dc pump_on_dc boost_on_dc trim0 trim1 trim2 trim3 trim4 trim5
+ out_dc iref_dc vcc_dc vdd_dc vss pump

* PULSED PUMP INTO THE FILTER
* CML sources swing 300 mV behind 100 ohm with 25 ps edges.
Vupp_src up_p_src 0 pulse({vcc-0.3} {vcc} {tup-edge/2} {edge} {edge} {wup-edge} {period})
Vupn_src up_n_src 0 pulse({vcc} {vcc-0.3} {tup-edge/2} {edge} {edge} {wup-edge} {period})
Vd1p_src dn1_p_src 0 pulse({vcc-0.3} {vcc} {tdn-edge/2} {edge} {edge} {wdn-edge} {period})
Vd1n_src dn1_n_src 0 pulse({vcc} {vcc-0.3} {tdn-edge/2} {edge} {edge} {wdn-edge} {period})
Rupp up_p_src up_p 100
Rupn up_n_src up_n 100
Rd1p dn1_p_src dn1_p 100
Rd1n dn1_n_src dn1_n 100
Rd2p dn2_p_src dn2_p 100
Rd2n dn2_n_src dn2_n 100
Vd2p_src dn2_p_src 0 {vcc-0.3}
Vd2n_src dn2_n_src 0 {vcc}
Xpump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ out iref_tr vcc vdd vss pump
Vsense out filter_in 0
* Holds the filter during operating points only. It is opened for every transient.
Vhold hold 0 1.3
Rhold filter_in hold 1
Xfilter filter_in vctrl iso_h iso_hb mid_h mid_hb low high vmid vfast vcc vdd vss filter

* GATE RESISTANCE
Vgate_src gate_src 0 {vforce}
Igate vctrl_r 0 10u
Xfilter_r gate_src vctrl_r gate_iso_h gate_iso_hb gate_mid_h gate_mid_hb gate_fast_h gate_fast_hb
+ gate_src gate_src vcc vdd vss filter
Vg1 gate_iso_h 0 {vcc}
Vg2 gate_iso_hb 0 0
Vg3 gate_mid_h 0 {vcc}
Vg4 gate_mid_hb 0 0
Vg5 gate_fast_h 0 0
Vg6 gate_fast_hb 0 {vcc}

.ic v(vctrl)=1.3 v(xfilter.zero)=1.3
* gmin as in the sign-off decks. Without it the pump_on step stopped at ss_125C with a timestep too
* small in the pump held in standby, whose guarded DN1 collector floats.
.options method=trap gmin=1e-10

.control
set noaskquit
op
let vc = v(vcc)
let vd = v(vdd)
let vcl = v(vcc)-0.3
let zero = 0
set vcv = $&vc
set vclv = $&vcl
set vdv = $&vd

* DC CURRENTS INTO OUT
* Each state is a sweep of out, which converges where single points at ss_125C do not.
* DN1 is taken as UP less the net current with both on, which keeps the dump node balanced.
alter vupp_dc dc = $vcv
alter vupn_dc dc = $vclv
dc vforce 0.8 1.8 0.05
let iup = i(vforce)*1e6
alter vd1p_dc dc = $vcv
alter vd1n_dc dc = $vclv
dc vforce 0.8 1.8 0.05
let idn1 = dc1.iup - i(vforce)*1e6
let dn1_on = v(xpump_dc.dn1_base_p) - v(xpump_dc.dn1_base_n)
alter vupp_dc dc = $vclv
alter vupn_dc dc = $vcv
alter vd1p_dc dc = $vclv
alter vd1n_dc dc = $vcv
alter vd2p_dc dc = $vcv
alter vd2n_dc dc = $vclv
alter vboost_dc dc = $vdv
dc vforce 0.8 1.8 0.05
let idn2 = -i(vforce)*1e6
alter vd2p_dc dc = $vclv
alter vd2n_dc dc = $vcv
alter vboost_dc dc = 0
dc vforce 0.8 1.8 0.05
let idle = i(vforce)*1e9
let dn1_off = v(xpump_dc.dn1_base_n) - v(xpump_dc.dn1_base_p)
foreach k 0 10 20
  let vo = dc4.out_dc[$k]
  let a1 = dc1.iup[$k]
  let a2 = dc2.idn1[$k]
  let a3 = dc3.idn2[$k]
  let a4 = dc4.idle[$k]
  set vo_v = $&vo
  set iup_v = $&a1
  set idn1_v = $&a2
  set idn2_v = $&a3
  set idle_v = $&a4
  echo "out $vo_v V: up_ua = $iup_v dn1_ua = $idn1_v dn2_ua = $idn2_v idle_na = $idle_v"
end
let swing = (dc2.dn1_on[10] + dn1_off[10])*500
set swing_v = $&swing
echo "dn1 base swing at out 1.3 V: swing_mv = $swing_v"
let a1 = dc1.iup[10]
set icp_v = $&a1
let a2 = dc2.idn1[10]
set idn1dc_v = $&a2
alter vforce dc = 1.3

* TRIM STEPS AT OUT = 1.3 V
foreach code 0 32 63
  if $code = 0
    alter vt5 dc = 0
  end
  if $code = 32
    alter vt5 dc = $vdv
  end
  if $code = 63
    alter vt0 dc = $vdv
    alter vt1 dc = $vdv
    alter vt2 dc = $vdv
    alter vt3 dc = $vdv
    alter vt4 dc = $vdv
  end
  op
  let itrim = i(vforce)*1e9
  set itrim_v = $&itrim
  echo "trim $code: idle_na = $itrim_v"
end
foreach k 0 1 2 3 4
  alter vt$k dc = 0
end
alter vt5 dc = $vdv

* SUPPLY CURRENTS
op
let icc = -i(vcc_dc)*1e3
let idd = -i(vdd_dc)*1e6
set icc_v = $&icc
set idd_v = $&idd
echo "lock: vcc_ma = $icc_v vdd_ua = $idd_v"
alter vboost_dc dc = $vdv
op
let icc = -i(vcc_dc)*1e3
set icc_v = $&icc
echo "boosting: vcc_ma = $icc_v"
alter vboost_dc dc = 0
alter von_dc dc = 0
op
let icc = -i(vcc_dc)*1e6
set icc_v = $&icc
echo "standby: vcc_ua = $icc_v"
alter von_dc dc = $vdv

* PRESET AND ISOLATION GATE RESISTANCE
foreach vo 0.8 1.3 1.8
  alter vgate_src dc = $vo
  alter vg1 dc = $vcv
  alter vg2 dc = 0
  alter vg3 dc = $vcv
  alter vg4 dc = 0
  op
  let rmid = ($vo - v(vctrl_r))/10u
  set rmid_v = $&rmid
  alter vg3 dc = 0
  alter vg4 dc = $vcv
  alter vg5 dc = $vcv
  alter vg6 dc = 0
  op
  let rfast = ($vo - v(vctrl_r))/10u
  set rfast_v = $&rfast
  alter vg5 dc = 0
  alter vg6 dc = $vcv
  alter vg1 dc = 0
  alter vg2 dc = $vcv
  op
  let riso = ($vo - v(vctrl_r))/10u
  set riso_v = $&riso
  echo "gates at $vo V: mid_ohm = $rmid_v fast_ohm = $rfast_v isolation_ohm = $riso_v"
end

* CHARGE PER CYCLE
alter rhold = 1e15
* Pulse pairs start together at 1 ns and 3.5 ns, and the second cycle is integrated.
foreach case 1 2 3 4 5 6
  if $case = 1
    set wu_v = 30
    set wd_v = 30
  end
  if $case = 2
    set wu_v = 100
    set wd_v = 100
  end
  if $case = 3
    set wu_v = 40
    set wd_v = 30
  end
  if $case = 4
    set wu_v = 30
    set wd_v = 40
  end
  if $case = 5
    set wu_v = 110
    set wd_v = 100
  end
  if $case = 6
    set wu_v = 100
    set wd_v = 110
  end
  let pu = $wu_v*1e-12 - 25e-12
  let pd = $wd_v*1e-12 - 25e-12
  set pu_v = $&pu
  set pd_v = $&pd
  alter @vupp_src[pulse] = [ $vclv $vcv 0.9875n 25p 25p $pu_v 2.5n ]
  alter @vupn_src[pulse] = [ $vcv $vclv 0.9875n 25p 25p $pu_v 2.5n ]
  alter @vd1p_src[pulse] = [ $vclv $vcv 0.9875n 25p 25p $pd_v 2.5n ]
  alter @vd1n_src[pulse] = [ $vcv $vclv 0.9875n 25p 25p $pd_v 2.5n ]
  tran 0.5p 5.95n 0 2p
  meas tran qnet integ i(vsense) from=3.4n to=5.9n
  let q = qnet*1e15
  let teq = qnet/($icp_v*1e-6)*1e12
  set q_v = $&q
  set teq_v = $&teq
  echo "pulses up $wu_v ps dn1 $wd_v ps: net_fc = $q_v equivalent_ps = $teq_v"
end

* R1 KICK, ONE 100 PS UP PULSE
alter @vupp_src[pulse] = [ $vclv $vcv 0.9875n 25p 25p 75p 100n ]
alter @vupn_src[pulse] = [ $vcv $vclv 0.9875n 25p 25p 75p 100n ]
alter @vd1p_src[pulse] = [ $vclv $vcv 50n 25p 25p 75p 100n ]
alter @vd1n_src[pulse] = [ $vcv $vclv 50n 25p 25p 75p 100n ]
tran 0.5p 4n 0 2p
meas tran v0 find v(vctrl) at=0.9n
meas tran vpeak max v(vctrl) from=0.9n to=1.5n
meas tran v1 find v(vctrl) at=3.5n
meas tran area integ v(vctrl) from=0.9n to=3.5n
let moment = time*i(vsense)
meas tran qpulse integ i(vsense) from=0.9n to=3.5n
meas tran tq integ moment from=0.9n to=3.5n
let centre = tq/qpulse
let step = v1 - v0
let kick = (area - v0*2.6n - step*(3.5n - centre))/(step*2.5n)
let peak = (vpeak - v1)*1e3
let stepmv = step*1e3
set kick_v = $&kick
set peak_v = $&peak
set step_v = $&stepmv
let ctot = qpulse/step*1e12
set ctot_v = $&ctot
echo "r1 kick: step_mv = $step_v peak_over_final_mv = $peak_v kick_ratio = $kick_v filter_pf = $ctot_v"

* UP AND DN1 CHARGE AGAINST PULSE WIDTH
* Pulses with 10 ps edges at 1 ns and 3.5 ns on one switch, the other idle, and the second cycle is
* integrated. The idle current before the first pulse is taken off. The equivalent width is the
* charge over the switch's DC current.
foreach switch 1 2
  foreach w 10 15 20 25 30 40 50 60 80
    let pw = $w*1e-12 - 9.99e-12
    set pw_v = $&pw
    if $switch = 1
      set side = up
      alter @vupp_src[pulse] = [ $vclv $vcv 0.995n 10p 10p $pw_v 2.5n ]
      alter @vupn_src[pulse] = [ $vcv $vclv 0.995n 10p 10p $pw_v 2.5n ]
      alter @vd1p_src[pulse] = [ $vclv $vclv 50n 10p 10p 75p 100n ]
      alter @vd1n_src[pulse] = [ $vcv $vcv 50n 10p 10p 75p 100n ]
      set idc_v = $icp_v
    else
      set side = dn1
      alter @vupp_src[pulse] = [ $vclv $vclv 50n 10p 10p 75p 100n ]
      alter @vupn_src[pulse] = [ $vcv $vcv 50n 10p 10p 75p 100n ]
      alter @vd1p_src[pulse] = [ $vclv $vcv 0.995n 10p 10p $pw_v 2.5n ]
      alter @vd1n_src[pulse] = [ $vcv $vclv 0.995n 10p 10p $pw_v 2.5n ]
      set idc_v = $idn1dc_v
    end
    tran 0.5p 5.95n 0 1p
    meas tran qpulse integ i(vsense) from=3.4n to=5.9n
    meas tran qidle integ i(vsense) from=0.4n to=0.9n
    let q = abs(qpulse - 5*qidle)*1e15
    let teq = q/$idc_v*1e3
    set q_v = $&q
    set teq_v = $&teq
    echo "$side pulse $w ps: charge_fc = $q_v equivalent_ps = $teq_v"
  end
end

* STANDBY LEAKAGE INTO VCTRL OVER 10 US
* vctrl is preset, then the preset opens at 50 ns with the filter isolated and the pump off.
* The pump side of the open isolation gate is held at 1.3 V through 1 Gohm.
alter von dc = 0
alter rhold = 1e9
alter @vupp_src[pulse] = [ $vclv $vclv 1n 25p 25p 75p 100n ]
alter @vupn_src[pulse] = [ $vcv $vcv 1n 25p 25p 75p 100n ]
alter @vd1p_src[pulse] = [ $vclv $vclv 1n 25p 25p 75p 100n ]
alter @vd1n_src[pulse] = [ $vcv $vcv 1n 25p 25p 75p 100n ]
alter @viso_h[pulse] = [ $vcv $vcv 0 1n 1n 1 2 ]
alter @viso_hb[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vmid_h[pulse] = [ $vcv 0 50n 1n 1n 1 2 ]
alter @vmid_hb[pulse] = [ 0 $vcv 50n 1n 1n 1 2 ]
foreach vo 0.8 1.3 1.8
  alter vmid dc = $vo
  tran 5n 10.1u 0 2n
  meas tran va find v(vctrl) at=49n
  meas tran vb find v(vctrl) at=100n
  meas tran vc find v(vctrl) at=10.05u
  let inj = (vb - va)*1e3
  let droop = (vc - vb)*1e3
  let leak = 0.6e-12*(vc - vb)/9.95u*1e12
  set inj_v = $&inj
  set droop_v = $&droop
  set leak_v = $&leak
  echo "standby at $vo V: preset_release_mv = $inj_v droop_mv = $droop_v leak_pa = $leak_v"
end
* TRIM BLEED AFTER PUMP_ON
* pump_on rises at 20 ns with boost_on set, as when the loop closes. The bleed is taken as the
* difference between codes 63 and 32, so the pump's own turn-on current drops out.
alter vboost_dc dc = $vdv
alter vforce dc = 1.3
alter @von_dc[pwl] = [ 0 0 20n 0 20.1n $vdv ]
foreach code 32 63
  if $code = 63
    foreach k 0 1 2 3 4
      alter vt$k dc = $vdv
    end
  end
  tran 50p 400n 0 0.2n
  foreach t 30n 50n 100n 200n 400n
    meas tran current find i(vforce) at=$t
    set i{$code}_{$t} = "$&current"
  end
end
foreach k 0 1 2 3 4
  alter vt$k dc = 0
end
let settled = ($i63_400n - $i32_400n)*1e9
set settled_v = $&settled
echo "bleed at code 63, settled 380 ns after pump_on: $settled_v nA"
let bleed = vector(4)
let bleed[0] = ($i63_30n - $i32_30n)*1e9
let bleed[1] = ($i63_50n - $i32_50n)*1e9
let bleed[2] = ($i63_100n - $i32_100n)*1e9
let bleed[3] = ($i63_200n - $i32_200n)*1e9
let error = 100*(bleed/settled - 1)
let lag = vector(4)
let lag[0] = 10
let lag[1] = 30
let lag[2] = 80
let lag[3] = 180
foreach k 0 1 2 3
  let b = bleed[$k]
  let e = error[$k]
  let t = lag[$k]
  set bleed_v = $&b
  set error_v = $&e
  set lag_v = $&t
  echo "bleed $lag_v ns after pump_on: $bleed_v nA, error_pct = $error_v"
end
.endc
.end
