* bias block testbench
.include circuits/bias.sp

* SUPPLIES
Vcca vcca 0 pwl(0 {vcc} 1 {vcc})
Vdd vdd 0 {vdd}
Vtg vtg 0 {vcc}

* DIODE LOADS
Xa a1 a2 a3 a4 a5 a6 a7 vmid vfast 0 vcca vdd 0 bias
Va1 a1 d1 0
Va2 a2 d2 0
Va3 a3 d3 0
Va4 a4 d4 0
Va5 a5 d5 0
Va6 a6 d6 0
Va7 a7 d7 0
Rd1 d1 q1 1e-3
Xd1 q1 q1 0 0 npn13G2 Nx=1
Rd2 d2 q2 1e-3
Xd2 q2 q2 0 0 npn13G2 Nx=1
Rd3 d3 q3 1e-3
Xd3 q3 q3 0 0 npn13G2 Nx=1
Rd4 d4 q4 1e-3
Xd4 q4 q4 0 0 npn13G2 Nx=1
Rd5 d5 q5 1e-3
Xd5 q5 q5 0 0 npn13G2 Nx=1
Rd6 d6 q6 1e-3
Xd6 q6 q6 0 0 npn13G2 Nx=1
Rd7 d7 q7 1e-3
Xd7 q7 q7 0 0 npn13G2 Nx=1

* FIXED-VOLTAGE LOADS
* For these the diodes are cut off (rd) and vfix is tied on (rfix).
Vfix vfix 0 0.6
Rfix1 d1 vfix 1e12
Rfix2 d2 vfix 1e12
Rfix3 d3 vfix 1e12
Rfix4 d4 vfix 1e12
Rfix5 d5 vfix 1e12
Rfix6 d6 vfix 1e12
Rfix7 d7 vfix 1e12

* PRESET OF TWO FILTER STAND-INS
* Each filter node is first held at a far voltage through a gate from vpre,
* then handed to vmid or vfast through an hv transmission gate like the
* filter's own. A third filter, preset from an ideal 1.3 V source, gives the
* settling time of the gate alone.
Vpre vpre 0 pwl(0 1.8 150n 1.8 150.1n 0.8)
Vpon pon 0 pwl(0 {vcc} 100n {vcc} 100.1n 0 200n 0 200.1n {vcc} 300n {vcc} 300.1n 0)
Vpoff poff 0 pwl(0 0 100n 0 100.1n {vcc} 200n {vcc} 200.1n 0 300n 0 300.1n {vcc})
Vson son 0 pwl(0 0 100n 0 100.1n {vcc} 200n {vcc} 200.1n 0 300n 0 300.1n {vcc})
Vsoff soff 0 pwl(0 {vcc} 100n {vcc} 100.1n 0 200n 0 200.1n {vcc} 300n {vcc} 300.1n 0)
Vmidref midref 0 1.3
.subckt tgate a b on off vcc
Xn a on b 0 sg13_hv_nmos w=2u l=0.45u ng=1   ; about 3 kohm at 1.3 V, tt
Xp a off b vcc sg13_hv_pmos w=4u l=0.45u ng=1
.ends
.subckt filt n
R1 n c1 500
C1 c1 0 0.5p
C2 n 0 0.1p
.ends
Xpm vpre fm pon poff vtg tgate
Xsm vmid fm son soff vtg tgate
Xfm fm filt
Xpf vpre ff pon poff vtg tgate
Xsf vfast ff son soff vtg tgate
Xff ff filt
Xpi vpre fi pon poff vtg tgate
Xsi midref fi son soff vtg tgate
Xfi fi filt

.options method=trap noinit
.control

* CORNER OPERATING POINT
op
let vnom = v(vcca)
set vnom = "$&vnom"
let tcorner = @q.xa.xq2.qnpn13g2[temp]
set tcorner = "$&tcorner"
let ia = vector(7)
let k = 0
foreach n 1 2 3 4 5 6 7
  let ia[k] = @va{$n}[i] * 1e6
  let k = k + 1
end
let icore = -@vcca[i] * 1e6 - mean(ia) * 7
let idd = -@vdd[i] * 1e6
let vce1 = v(xa.k1) - v(xa.e1)
let vce2 = v(xa.k2) - v(xa.em)
let isu = @n.xa.xsu2.nsg13_hv_pmos[ids] * 1e6
echo "vbg_v = $&v(xa.vbg)"
echo "vmid_v = $&v(vmid)"
echo "vfast_v = $&v(vfast)"
echo "iref_diode_ua = $&ia"
echo "iref_diode_pin_v = $&v(a1)"
echo "icore_vcc_ua = $&icore"
echo "ivdd_ua = $&idd"
echo "startup_node_v = $&v(xa.su)"
echo "startup_pullup_ua = $&isu"
echo "vce_q1_v = $&vce1"
echo "vce_q2_v = $&vce2"
destroy all

* fixed pin voltages
foreach n 1 2 3 4 5 6 7
  alter rd{$n} = 1e12
  alter rfix{$n} = 1e-3
end
op
let ib = vector(7)
let k = 0
foreach n 1 2 3 4 5 6 7
  let ib[k] = @va{$n}[i] * 1e6
  let k = k + 1
end
echo "iref_at_0v6_ua = $&ib"
destroy all
let vh = $vnom - 0.6
alter vfix dc = $&vh
op
let ic = vector(7)
let k = 0
foreach n 1 2 3 4 5 6 7
  let ic[k] = @va{$n}[i] * 1e6
  let k = k + 1
end
echo "iref_at_vcc_minus_0v6_ua = $&ic"
destroy all

* TEMPERATURE AND SUPPLY SWEEP
echo "temp vcc vbg vmid vfast iref_diode_min iref_diode_max iref_0v6_min iref_hi_min icore vce_max"
foreach v 2.375 2.5 2.625
  set lo = 1e9
  set hi = 0
  foreach t -40 0 27 60 90 125
    set temp = $t
    alter @vcca[pwl] = [ 0 $v 1 $v ]
    foreach n 1 2 3 4 5 6 7
      alter rd{$n} = 1e-3
      alter rfix{$n} = 1e12
    end
    op
    let ia = vector(7)
    let k = 0
    foreach n 1 2 3 4 5 6 7
      let ia[k] = @va{$n}[i] * 1e6
      let k = k + 1
    end
    let icore = -@vcca[i] * 1e6 - mean(ia) * 7
    let amin = minimum(ia)
    let amax = maximum(ia)
    let vce1 = v(xa.k1) - v(xa.e1)
    let vce2 = v(xa.k2) - v(xa.em)
    let vce = (vce1 + vce2 + abs(vce1 - vce2)) / 2
    set line = "$t $v $&v(xa.vbg) $&v(vmid) $&v(vfast) $&amin $&amax"
    set tail = "$&icore $&vce"
    let lo = $lo
    let hi = $hi
    if amin < lo
      set lo = "$&amin"
    end
    if amax > hi
      set hi = "$&amax"
    end
    destroy all
    foreach n 1 2 3 4 5 6 7
      alter rd{$n} = 1e12
      alter rfix{$n} = 1e-3
    end
    alter vfix dc = 0.6
    op
    let ib = vector(7)
    let k = 0
    foreach n 1 2 3 4 5 6 7
      let ib[k] = @va{$n}[i] * 1e6
      let k = k + 1
    end
    let bmin = minimum(ib)
    set line = "$line $&bmin"
    destroy all
    let vh = $v - 0.6
    alter vfix dc = $&vh
    op
    let ic = vector(7)
    let k = 0
    foreach n 1 2 3 4 5 6 7
      let ic[k] = @va{$n}[i] * 1e6
      let k = k + 1
    end
    let cmin = minimum(ic)
    echo "$line $&cmin $tail"
    destroy all
  end
  echo "iref_diode_range_at_vcc_$v = $lo $hi"
end

* back to the corner
set temp = $tcorner
alter @vcca[pwl] = [ 0 $vnom 1 $vnom ]
foreach n 1 2 3 4 5 6 7
  alter rd{$n} = 1e-3
  alter rfix{$n} = 1e12
end

* PRESET SETTLING
tran 0.05n 400n 0 0.1n
let vbg0 = v(xa.vbg)[0]
echo "tran_start_vbg_v = $&vbg0"
let em = abs(v(fm) - v(vmid))
let ef = abs(v(ff) - v(vfast))
let ei = abs(v(fi) - v(midref))
meas tran tmd when em=5m fall=last from=100n to=200n
meas tran tfd when ef=5m fall=last from=100n to=200n
meas tran tid when ei=5m fall=last from=100n to=200n
meas tran tmu when em=5m fall=last from=300n to=400n
meas tran tfu when ef=5m fall=last from=300n to=400n
meas tran tiu when ei=5m fall=last from=300n to=400n
let smd = (tmd - 100n) * 1e9
let sfd = (tfd - 100n) * 1e9
let sid = (tid - 100n) * 1e9
let smu = (tmu - 300n) * 1e9
let sfu = (tfu - 300n) * 1e9
let siu = (tiu - 300n) * 1e9
echo "vmid_settle_5mv_from_1v8_ns = $&smd"
echo "vmid_settle_5mv_from_0v8_ns = $&smu"
echo "vfast_settle_5mv_from_1v8_ns = $&sfd"
echo "vfast_settle_5mv_from_0v8_ns = $&sfu"
echo "ideal_1v3_settle_5mv_from_1v8_ns = $&sid"
echo "ideal_1v3_settle_5mv_from_0v8_ns = $&siu"
meas tran vmid_low min v(vmid) from=300n to=400n
meas tran vmid_high max v(vmid) from=100n to=200n
meas tran vfast_low min v(vfast) from=300n to=400n

* START-UP FROM A 1 US SUPPLY RAMP
alter @vcca[pwl] = [ 0 0 100n 0 1.1u $vnom ]
tran 1n 2u 0 2n uic
let ir = i(va1) * 1e6
meas tran ir_end find ir at=1.99u
let i99 = 0.99 * ir_end
meas tran t99 when ir=i99 rise=1
meas tran v99 find v(vcca) at=t99
echo "startup_i99_at_supply_v = $&v99"
meas tran ir_peak max ir
meas tran vbg_end find v(xa.vbg) at=1.99u
.endc
.end
