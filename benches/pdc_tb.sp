* pdc testbench: detector transfer over +-1 ns, samplers, MISSED, supply current
.include build/corners/tt_27C.spice
.include circuits/pdc.sp
.include benches/pdc/cml_in.sp

.param err=0 tself=30p cal=1 pump=1 swap=0
.param tref=2.5n tout=312.5p tedge=25p t0=1.5n tcq=25p

* SUPPLIES AND BIAS
* The detector has its own supply source, so that its current is read apart from the loads.
* Both supplies ramp from zero and the run starts without an operating point, because the DC
* solution of this many latches does not converge reliably.
Vvcc vcc 0 pwl(0 0 0.3n {vcc})
Vdut vccd 0 pwl(0 0 0.3n {vcc})
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Iref vcc iref 100u

* START-UP AID
* The tail gate line is precharged from a replica diode for the first nanosecond. The 100 uA
* alone would take about 15 ns to charge it.
Irep vcc rep 100u
Xrep rep rep vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
Epre pre 0 rep 0 1
Spre pre iref prectl 0 swpre
Vprectl prectl 0 pwl(0 1 1n 1 1.05n 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12

* CLKIN 400 MHZ THROUGH 50 OHM
* The CML sources hang from VCC.
Vinp vcc inp pulse(0.3 0 {t0-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Vinn vcc inn pulse(0 0.3 {t0-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Rinp inp clkin_p 50
Rinn inn clkin_n 50

* CLKOUT 3.2 GHZ, N-TH RISING EDGE AT CLKIN + ERR
.param tdo={t0+err-tedge/2-floor((t0+err-tedge/2)/tout)*tout}
Voutp vcc outp pulse(0.3 0 {tdo} {tedge} {tedge} {tout/2-tedge} {tout})
Voutn vcc outn pulse(0 0.3 {tdo} {tedge} {tedge} {tout/2-tedge} {tout})
Routp outp clkout_p 50
Routn outn clkout_n 50

* SEL AND DIV_N STAND-IN
* Both change tcq after the N-th falling edge of CLKOUT. DIV_N stays low for one CLKOUT period,
* SEL falls at tself, which the control block works out as the later rising edge plus 30 ps.
.param tsr={t0+err-tout/2+tcq}
Vselp vcc selp pulse(0.3 0 {tsr-tedge/2} {tedge} {tedge} {t0+tself-tsr-tedge} {tref})
Vseln vcc seln pulse(0 0.3 {tsr-tedge/2} {tedge} {tedge} {t0+tself-tsr-tedge} {tref})
Vdivp vcc divp pulse(0 0.3 {tsr-tedge/2} {tedge} {tedge} {tout-tedge} {tref})
Vdivn vcc divn pulse(0.3 0 {tsr-tedge/2} {tedge} {tedge} {tout-tedge} {tref})
Rselp selp sel_p 100
Rseln seln sel_n 100
Rdivp divp divn_p 100
Rdivn divn divn_n 100

* CONTROLS
Vcal cal_on 0 {vdd*cal}
Vpump pump_on 0 {vdd*pump}
Vswh swap_h 0 {vcc*swap}
Vswhb swap_hb 0 {vcc*(1-swap)}

* DETECTOR AND ITS LOADS
Xdut clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref vccd vdd vss pdc
Xlup up_p up_n vcc vss pdc_cml_in
Xldn1 dn1_p dn1_n vcc vss pdc_cml_in
Xldn2 dn2_p dn2_n vcc vss pdc_cml_in
Xlea early_p early_n vcc vss pdc_cml_in
Xlin inwin_p inwin_n vcc vss pdc_cml_in

.options method=trap
.control
* CASES
* Transfer over +-1 ns with everything powered, then the samplers with SWAP set, then the
* supply current with neither, with cal_on, with pump_on (as in lock) and with both.
compose errv values (-1000) (-700) (-400) (-250) (-160) (-120) (-100) (-80) (-60) (-40) (-20) (-10) (-5) 0 5 10 20 40 60 100 140 180 250 400 700 1000
let ntransfer = length(errv)
compose swerr values (-100) (-10) (-5) 5 10 100
compose pwerr values 0 0 0 0
compose pwcal values 0 1 0 1
compose pwpump values 0 0 1 1
if $?quick
  compose errv values (-100) (-50) (-10) 0 10 50 400
  let ntransfer = length(errv)
  compose swerr values (-20) 20
end
let nswap = length(swerr)
let ncase = ntransfer + nswap + 4
let tout = 312.5e-12
let tsel = 30e-12
let elast = -1
let dlast = -1
let offset = 0

let i = 0
while i lt ncase
  let swap = 0
  let cal = 1
  let pump = 1
  if i lt ntransfer
    let ev = errv[i] * 1e-12
  else
    if i lt ntransfer + nswap
      let ev = swerr[i - ntransfer] * 1e-12
      let swap = 1
    else
      let k = i - ntransfer - nswap
      let ev = pwerr[k] * 1e-12
      let cal = pwcal[k]
      let pump = pwpump[k]
    end
  end

* SEL falls tsel after CLKIN and CLKOUT are first both high
  if ev ge 0
    let tb = ev
  else
    let k0 = floor(-ev / tout)
    if (-ev - k0 * tout) le tout / 2
      let tb = 0
    else
      let tb = ev + (k0 + 1) * tout
    end
  end
  let ts = tb + tsel
  alterparam err = $&ev
  alterparam tself = $&ts
  alterparam swap = $&swap
  alterparam cal = $&cal
  alterparam pump = $&pump
  reset
  tran 2p 7.8n uic

* third reference edge, at 6.5 ns
  let m = (time gt 5.3e-9) * (time lt 7.8e-9)
  let wu = integ(((v(up_p) - v(up_n)) gt 0) * m)
  let wd1 = integ(((v(dn1_p) - v(dn1_n)) gt 0) * m)
  let wd2 = integ(((v(dn2_p) - v(dn2_n)) gt 0) * (v(dn2_n) lt (v(vcc) - 0.15)) * m)
  let n = length(time) - 1
  let up = wu[n] * 1e12
  let dn1 = wd1[n] * 1e12
  let dn2 = wd2[n] * 1e12
  let net = up - dn1 - 4 * dn2
  let early = (v(early_p)[n] - v(early_n)[n]) gt 0
  let inwin = (v(inwin_p)[n] - v(inwin_n)[n]) gt 0
  let missed = (v(xdut.missed_p)[n] - v(xdut.missed_n)[n]) gt 0
  meas tran ivcc avg i(vdut) from=5.25n to=7.75n
  let ma = -ivcc * 1e3
  let eps = ev * 1e12

  if i lt ntransfer
    let diff = up - dn1
    if (diff ge 0) & (dlast lt 0) & (i gt 0)
      let offset = elast - dlast * (eps - elast) / (diff - dlast)
    end
    let elast = eps
    let dlast = diff
    echo "err_ps=$&eps up_ps=$&up dn1_ps=$&dn1 dn2_ps=$&dn2 net_ps=$&net early=$&early inwin=$&inwin missed=$&missed"
    if i eq ntransfer - 1
      echo "static_offset_ps=$&offset"
    end
  else
    if i lt ntransfer + nswap
      echo "swap=1 err_ps=$&eps early_raw=$&early inwin=$&inwin"
    else
      echo "cal_on=$&cal pump_on=$&pump ivcc_ma=$&ma up_ps=$&up dn1_ps=$&dn1 dn2_ps=$&dn2"
    end
  end
  let i = i + 1
end
.endc
.end
