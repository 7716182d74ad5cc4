* pdc testbench: detector transfer over +-1 ns, samplers, MISSED, supply current, npn VCE
* The corner is the first include. Other corners run from a copy with that line changed.
.include build/corners/tt_27C.spice
.include circuits/pdc.sp
.include circuits/mux.sp
.include circuits/gate.sp
.include circuits/line_bias.sp
.include benches/cml_stand_ins.sp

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

* LINE BIAS FOR THE DUMMY MUX, BAND 13 AT 1.3 V
Iline vcc iref_line 100u
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vband3 band3 0 {vdd}
Vband4 band4 0 0
Vvctrl vctrl 0 1.3
Vline_on line_on 0 {vdd}
Xline band0 band1 band2 band3 band4 vctrl iref_line line_on itail vload vcc vdd vss line_bias

* CONTROLS
Vcal cal_on 0 {vdd*cal}
Vpump pump_on 0 {vdd*pump}
Vswh swap_h 0 {vcc*swap}
Vswhb swap_hb 0 {vcc*(1-swap)}

* DETECTOR AND ITS LOADS
Xdut clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref itail vload vccd vdd vss pdc
Xlup up_p up_n vcc vss pair_load rload=600 rtail=2k
Xldn1 dn1_p dn1_n vcc vss pair_load rload=600 rtail=2k
Xldn2 dn2_p dn2_n vcc vss pair_load rload=600 rtail=2k
Xlea early_p early_n vcc vss pair_load rload=600 rtail=2k
Xlin inwin_p inwin_n vcc vss pair_load rload=600 rtail=2k

.options method=trap
.control
* CASES
* Transfer over +-1 ns with everything powered, then the samplers with SWAP set, then missed
* injections with cal_on low, then the supply current with neither control, with cal_on, with
* pump_on (as in lock) and with both. -D deadspot runs 100 to 150 ps in 5 ps steps alone,
* -D window runs -40 to +40 ps in 2 ps steps and reports EARLY's flip and INWIN's edges, and
* -D vcc=2.625 overrides the corner's VCC.
compose errv values (-1000) (-700) (-400) (-250) (-160) (-120) (-100) (-80) (-60) (-40) (-20) (-10) (-5) 0 5 10 20 40 60 80 100 120 140 160 180 250 400 700 1000
compose swerr values (-100) (-10) (-5) 5 10 100
compose mserr values 130 200 300
compose pwerr values 0 0 0 0
compose pwcal values 0 1 0 1
compose pwpump values 0 0 1 1
if $?quick
  compose errv values (-100) (-50) (-10) 0 10 50 130 400
  compose swerr values (-20) 20
  compose mserr values 130 200
end
if $?deadspot
  compose errv values 100 105 110 115 120 125 130 135 140 145 150
end
if $?window
  let errv = vector(41) * 2 - 40
end
let ntransfer = length(errv)
let nswap = length(swerr)
let nmissed = length(mserr)
let npower = length(pwerr)
if $?deadspot | $?window
  let nswap = 0
  let nmissed = 0
  let npower = 0
end
let ncase = ntransfer + nswap + nmissed + npower
if $?vcc
  alterparam vcc = $vcc
end
let tout = 312.5e-12
let tsel = 30e-12
let elast = -1
let dlast = -1
let offset = 0

* NPN LIST FOR THE VCE CHECK
* Collector and emitter of every npn in the detector, in netlist order.
set npn_name = ( xqbb xqr1 xqr2 xqr3 xqr4 xqr5 xqr6 xqo1 xqo2 xqo3 xqo4 xqo5 xqo6 xqw1 xqw2 xqw3
+ xqw4 xqw5 xqw6 xqw7 xqw8 xqw9 xqt1 xqt2 xqt3 xqa1 xqa2 xqa3 xqa4 xqa6 xqa5 xqf1 xqf2 xqf8 xqf3
+ xqf4 xqf7 xqf6 xqu1 xqu2 xqu3 xqu4 xqu5 xqu6 xqd1 xqd2 xqd3 xqd4 xqd5 xqd6 xqy1 xqy2 xqz1 xqz2
+ xqz3 xqs1 xqs2 xqs3 xqs4 xqs5 xqs6 xqs7 xqs13 xqs8 xqs9 xqs10 xqs11 xqs12 xqs14 xqc1 xqc2 xqc3
+ xqc4 xqc5 xqc6 xqc7 xqc13 xqc8 xqc9 xqc10 xqc11 xqc12 xqc14 xqb7 xqb8 xqf5 xqf9 xqb1 xqb2 xqb3
+ xqb4 xqb5 xqb6 xqp1 xqp2 xqp3 xqp4 xqp5 xqp6 xqe1 xqe2 xqe3 xqe4 xqe5 xqe6 xqn1 xqn2 xqn3 xqn4
+ xqn5 xqn6 xqi1 xqi2 xqi3 xqi4 xqi5 xqi6 xqi7 xqg1 xqg2 xqg3 xqg4 xqg5 xqg6 xqm1 xqm2 xqm3 xqm4
+ xqm5 xqm6 xqv1 xqv2 xqv3 xqv4 xqv5 xqv6 )
set npn_c = ( xdut.vbb xdut.ckr_n xdut.ckr_p xdut.ckr_n xdut.ckr_p xdut.mr_b xdut.mr_a xdut.cko_n
+ xdut.cko_p xdut.cko_n xdut.cko_p xdut.mo_b xdut.mo_a xdut.win_p xdut.win_p xdut.win_p xdut.win_n
+ xdut.win_p xdut.win_p xdut.win_n xdut.wn xdut.wm xdut.rst_p xdut.rst_p xdut.rst_n xdut.arm_p
+ xdut.arm_p xdut.arm_n xdut.arm_c xdut.arm_n xdut.ah xdut.wcol vccd vccd vccd vccd vccd xdut.kcol
+ up_n up_n up_p xdut.uh xdut.up_c up_p dn1_n dn1_n dn1_p xdut.dh xdut.dn1_c dn1_p xdut.dl_n
+ xdut.dl_p dn2_p dn2_p dn2_n xdut.ds_n xdut.ds_n xdut.ds_p xdut.s1a xdut.s1a xdut.ds_c xdut.ds_n
+ xdut.ds_n xdut.ds_n xdut.ds_p xdut.s1b xdut.s1b xdut.ds_c xdut.ds_p xdut.cs_n xdut.cs_n xdut.cs_p
+ xdut.s2a xdut.s2a xdut.cs_c xdut.cs_n xdut.cs_n xdut.cs_n xdut.cs_p xdut.s2b xdut.s2b xdut.cs_c
+ xdut.cs_p xdut.c0_n xdut.c0_p vccd vccd xdut.d1_n xdut.d1_p xdut.d2_n xdut.d2_p vccd vccd
+ xdut.pm_n xdut.pm_p xdut.pm_n xdut.pm_p xdut.pmh xdut.pmt xdut.em_n xdut.em_p xdut.em_n xdut.em_p
+ xdut.emh xdut.emt xdut.nm_n xdut.nm_p xdut.nm_n xdut.nm_p xdut.nmh xdut.nmt inwin_p inwin_p
+ inwin_n inwin_n inwin_p xdut.it xdut.ih early_n early_p early_n early_p xdut.egt xdut.egh
+ xdut.mq_n xdut.mq_p xdut.mq_n xdut.mq_p xdut.mqh xdut.mqt xdut.missed_n xdut.missed_p
+ xdut.missed_n xdut.missed_p xdut.mvt xdut.mvh )
set npn_e = ( xdut.vbb2 xdut.mr_b xdut.mr_b xdut.mr_a xdut.mr_a xdut.mr_t xdut.mr_t xdut.mo_b
+ xdut.mo_b xdut.mo_a xdut.mo_a xdut.mo_t xdut.mo_t xdut.wn xdut.wn xdut.wn xdut.wn xdut.wm xdut.wm
+ xdut.wm xdut.wt xdut.wt xdut.rt xdut.rt xdut.rt xdut.ah xdut.ah xdut.ah xdut.at xdut.arm_c xdut.at
+ xdut.win2 xdut.arm2p xdut.arm2n xdut.missn2 xdut.sel2 xdut.divb2 xdut.ckr2 xdut.uh xdut.uh xdut.uh
+ xdut.ut xdut.ut xdut.up_c xdut.dh xdut.dh xdut.dh xdut.dt xdut.dt xdut.dn1_c xdut.yt xdut.yt
+ xdut.zt xdut.zt xdut.zt xdut.s1a xdut.s1a xdut.s1a xdut.s1at xdut.s1at xdut.s1at xdut.s1b xdut.s1b
+ xdut.s1b xdut.s1b xdut.s1bt xdut.s1bt xdut.s1bt xdut.ds_c xdut.s2a xdut.s2a xdut.s2a xdut.s2at
+ xdut.s2at xdut.s2at xdut.s2b xdut.s2b xdut.s2b xdut.s2b xdut.s2bt xdut.s2bt xdut.s2bt xdut.cs_c
+ xdut.b0t xdut.b0t xdut.clk2p xdut.clk2n xdut.b1t xdut.b1t xdut.b2t xdut.b2t xdut.b3t xdut.b3t
+ xdut.pmt xdut.pmt xdut.pmh xdut.pmh xdut.pt xdut.pt xdut.emt xdut.emt xdut.emh xdut.emh xdut.et
+ xdut.et xdut.nmt xdut.nmt xdut.nmh xdut.nmh xdut.nt xdut.nt xdut.it xdut.it xdut.it xdut.ih
+ xdut.ih xdut.iq xdut.iq xdut.egt xdut.egt xdut.egh xdut.egh xdut.gt xdut.gt xdut.mqt xdut.mqt
+ xdut.mqh xdut.mqh xdut.mt xdut.mt xdut.mvt xdut.mvt xdut.mvh xdut.mvh xdut.vt xdut.vt )
let nnpn = 0
foreach name $npn_name
  let nnpn = nnpn + 1
end
let vcemax = vector(nnpn) * 0

* WINDOW EDGES
let earlylast = -1
let inwinlast = -1
let earlyflip = 1e6
let inwinrise = 1e6
let inwinfall = 1e6

let i = 0
while i lt ncase
  let swap = 0
  let cal = 1
  let pump = 1
  let kind = 0
  if i lt ntransfer
    let ev = errv[i] * 1e-12
  else
    if i lt ntransfer + nswap
      let ev = swerr[i - ntransfer] * 1e-12
      let swap = 1
      let kind = 1
    else
      if i lt ntransfer + nswap + nmissed
        let ev = mserr[i - ntransfer - nswap] * 1e-12
        let cal = 0
        let kind = 2
      else
        let k = i - ntransfer - nswap - nmissed
        let ev = pwerr[k] * 1e-12
        let cal = pwcal[k]
        let pump = pwpump[k]
        let kind = 3
      end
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

* peak VCE of every npn, whole run
  let k = 0
  foreach c $npn_c
    let kk = k + 1
    set e = $npn_e[$&kk]
    let now = vecmax(v($c) - v($e))
    let vcemax[k] = vcemax[k] + (now - vcemax[k]) * (now gt vcemax[k])
    let k = k + 1
  end

  if kind eq 0
    let diff = up - dn1
    if (diff ge 0) & (dlast lt 0) & (i gt 0)
      let offset = elast - dlast * (eps - elast) / (diff - dlast)
    end
    if (earlylast ge 0) & (early ne earlylast) & (earlyflip gt 1e5)
      let earlyflip = eps - 1
    end
    if (inwinlast eq 0) & (inwin eq 1) & (inwinrise gt 1e5)
      let inwinrise = eps - 1
    end
    if (inwinlast eq 1) & (inwin eq 0) & (inwinfall gt 1e5)
      let inwinfall = eps - 1
    end
    let elast = eps
    let dlast = diff
    let earlylast = early
    let inwinlast = inwin
    echo "err_ps=$&eps up_ps=$&up dn1_ps=$&dn1 dn2_ps=$&dn2 net_ps=$&net early=$&early inwin=$&inwin missed=$&missed"
    if i eq ntransfer - 1
      if $?window
        let margin = earlyflip - inwinrise
        if inwinfall - earlyflip lt margin
          let margin = inwinfall - earlyflip
        end
        echo "early_flip_ps=$&earlyflip inwin_rise_ps=$&inwinrise inwin_fall_ps=$&inwinfall margin_ps=$&margin"
      else
        echo "static_offset_ps=$&offset"
      end
    end
  end
  if kind eq 1
    echo "swap=1 err_ps=$&eps early_raw=$&early inwin=$&inwin"
  end
  if kind eq 2
    echo "missed case cal_on=0 pump_on=1 err_ps=$&eps up_ps=$&up dn1_ps=$&dn1 dn2_ps=$&dn2 net_ps=$&net missed=$&missed"
  end
  if kind eq 3
    echo "cal_on=$&cal pump_on=$&pump ivcc_ma=$&ma up_ps=$&up dn1_ps=$&dn1 dn2_ps=$&dn2"
  end
  let i = i + 1
end

* VCE REPORT
let k = 0
let worst = 0
foreach name $npn_name
  let v1 = vcemax[k]
  echo "vce_max $name $&v1"
  if v1 gt worst
    let worst = v1
    set worstname = $name
  end
  let k = k + 1
end
echo "vce_worst $worstname $&worst"
.endc
.end
