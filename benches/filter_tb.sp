* Boost pulse into the loop filter (run with a corner header first on the command line)
.include circuits/pump.sp
.include circuits/filter.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref_real vcc iref_real 100u
Iref_held vcc iref_held 100u
Iref_follow vcc iref_follow 100u

* CONTROLS
Von pump_on 0 {vdd}
Vboost boost_on 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vcc}
Vmid vmid 0 1.3
Vfast vfast 0 1.75

* DETECTOR PULSES
* A fast ring: DN1 runs 250 ps, DN2 is its part past the 50 ps dead zone, and UP comes 30 ps
* before the common reset. CML levels with 25 ps edges behind 100 ohm.
Vd1p_src dn1_p_src 0 pulse({vcc-0.3} {vcc} 0.9875n 25p 25p 225p 10n)
Vd1n_src dn1_n_src 0 pulse({vcc} {vcc-0.3} 0.9875n 25p 25p 225p 10n)
Vd2p_src dn2_p_src 0 pulse({vcc-0.3} {vcc} 1.0375n 25p 25p 175p 10n)
Vd2n_src dn2_n_src 0 pulse({vcc} {vcc-0.3} 1.0375n 25p 25p 175p 10n)
Vupp_src up_p_src 0 pulse({vcc-0.3} {vcc} 1.2075n 25p 25p 5p 10n)
Vupn_src up_n_src 0 pulse({vcc} {vcc-0.3} 1.2075n 25p 25p 5p 10n)
Rd1p dn1_p_src dn1_p 100
Rd1n dn1_n_src dn1_n 100
Rd2p dn2_p_src dn2_p 100
Rd2n dn2_n_src dn2_n 100
Rupp up_p_src up_p 100
Rupn up_n_src up_n 100

* PUMP INTO THE FILTER
Xreal up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ out iref_real vcc vdd vss pump
Vsense out filter_in 0
Xfilter filter_in vctrl low high low high low high vmid vfast vcc vdd vss filter
* VCTRL is held until 0.5 ns by an ideal switch, so the filter starts at the test voltage.
Vhold hold 0 1.3
Vgrip grip 0 pwl(0 1 0.5n 1 0.51n 0)
Shold vctrl hold grip 0 grip_switch
.model grip_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* THE SAME PUMP INTO IDEAL SOURCES
* One source holds the starting VCTRL. The other follows VCTRL, so the pump's own output
* capacitance ends at the same voltage as in the real pump, and only the dip at out is left.
Xheld up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ out_held iref_held vcc vdd vss pump
Vheld out_held 0 1.3
Xfollow up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ out_follow iref_follow vcc vdd vss pump
Efollow out_follow 0 vctrl 0 1

.options method=gear

.control
set noaskquit
foreach vo 0.8 1.3 1.8
  alter vhold dc = $vo
  alter vheld dc = $vo
  tran 1p 4n 0 2p
  meas tran qreal integ i(vsense) from=0.6n to=3.9n
  meas tran qheld integ i(vheld) from=0.6n to=3.9n
  meas tran qfollow integ i(efollow) from=0.6n to=3.9n
  meas tran dip min v(out) from=0.9n to=1.6n
  let delivered = -qreal*1e15
  let held = 100*qreal/qheld
  let follow = 100*qreal/qfollow
  set delivered_v = $&delivered
  set held_v = $&held
  set follow_v = $&follow
  set dip_v = $&dip
  echo "boost pulse at $vo V: delivered_fc = $delivered_v pct_of_held = $held_v pct_of_following = $follow_v out_min_v = $dip_v"
end
* NPN COLLECTOR-EMITTER VOLTAGES AT VCC = 2.625 V
* The boost pulse is run again at both ends of the range with VCC at its high limit.
alterparam vcc = 2.625
reset
foreach vo 0.8 1.8
  alter vhold dc = $vo
  alter vheld dc = $vo
  tran 1p 4n 0 2p
  let vce_follow_up_p = v(vcc) - v(xreal.up_emit_p)
  let vce_follow_up_n = v(vcc) - v(xreal.up_emit_n)
  let vce_drive_p = v(xreal.up_gate) - v(xreal.drive_emit)
  let vce_drive_n = v(xreal.dump_gate) - v(xreal.drive_emit)
  let vce_follow_dn1_p = v(vcc) - v(xreal.dn1_emit_p)
  let vce_follow_dn1_n = v(vcc) - v(xreal.dn1_emit_n)
  let vce_dn1_out = v(out) - v(xreal.dn1_tail)
  let vce_dn1_dump = v(xreal.dn1_guard) - v(xreal.dn1_tail)
  let vce_follow_dn2_p = v(vcc) - v(xreal.dn2_emit_p)
  let vce_follow_dn2_n = v(vcc) - v(xreal.dn2_emit_n)
  let vce_dn2_out = v(out) - v(xreal.dn2_tail)
  let vce_dn2_idle = v(xreal.dn2_drop) - v(xreal.dn2_tail)
  foreach name follow_up_p follow_up_n drive_p drive_n follow_dn1_p follow_dn1_n dn1_out dn1_dump follow_dn2_p follow_dn2_n dn2_out dn2_idle
    meas tran peak max vce_$name from=0.6n to=3.9n
    set peak_v = $&peak
    echo "peak vce at $vo V: $name = $peak_v"
  end
end
.endc
.end
