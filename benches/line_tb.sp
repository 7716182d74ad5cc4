* line_tb: free-running ring frequency over band and VCTRL
.include build/corners/tt_27C.spice
.include ../circuits/mux.sp
.include ../circuits/delay.sp
.include ../circuits/line_bias.sp
.include ../circuits/ring.sp

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccl vccl 0 {vcc}
Vccb vccb 0 {vcc}
Iref vccb iref 100u

* CONTROLS
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vvctrl vctrl 0 1.3
vline_on line_on 0 {vdd}

* CLKIN 400 MHZ AND SEL LOW, 50 OHM SOURCES
Vclkp clkp_src 0 pulse({vcc-0.3} {vcc} 0.2n 25p 25p 1.225n 2.5n)
Vclkn clkn_src 0 pulse({vcc} {vcc-0.3} 0.2n 25p 25p 1.225n 2.5n)
Rclkp clkp_src clkin_p 50
Rclkn clkn_src clkin_n 50
Vselp selp_src 0 {vcc-0.3}
Vseln seln_src 0 {vcc}
Rselp selp_src sel_p 50
Rseln seln_src sel_n 50

Xdut clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref line_on
+ vcc vdd 0 ring

* CLKOUT LOAD: FOUR CML INPUTS AND WIRE
Xl1 l1_n clkout_p le1 0 npn13G2 Nx=1
Xl2 l1_p clkout_n le1 0 npn13G2 Nx=1
Xl3 l2_n clkout_p le2 0 npn13G2 Nx=1
Xl4 l2_p clkout_n le2 0 npn13G2 Nx=1
Xl5 l3_n clkout_p le3 0 npn13G2 Nx=1
Xl6 l3_p clkout_n le3 0 npn13G2 Nx=1
Xl7 l4_n clkout_p le4 0 npn13G2 Nx=1
Xl8 l4_p clkout_n le4 0 npn13G2 Nx=1
Il1 le1 0 1m
Il2 le2 0 1m
Il3 le3 0 1m
Il4 le4 0 1m
Rl1 vccl l1_p 300
Rl2 vccl l1_n 300
Rl3 vccl l2_p 300
Rl4 vccl l2_n 300
Rl5 vccl l3_p 300
Rl6 vccl l3_n 300
Rl7 vccl l4_p 300
Rl8 vccl l4_n 300
Cwl1 clkout_p 0 20f
Cwl2 clkout_n 0 20f

* START KICK
Ikick 0 clkout_p pulse(0 200u 50p 10p 10p 50p 1)

.options method=trap noinit
.control
* BAND AND VCTRL SWEEP
op
let x = v(vdd)
set vddval = "$&x"
destroy all
setplot const
let fmin = vector(32)
let fmid = vector(32)
let fmax = vector(32)
let nfail = 0
foreach vc 0.8 1.3 1.8
  alter vvctrl dc = $vc
  let b = 0
  while b < 32
    let b4 = floor(b/16)
    let b3 = floor(b/8) - 2*b4
    let b2 = floor(b/4) - 2*floor(b/8)
    let b1 = floor(b/2) - 2*floor(b/4)
    let b0 = b - 2*floor(b/2)
    let u4 = b4*$vddval
    let u3 = b3*$vddval
    let u2 = b2*$vddval
    let u1 = b1*$vddval
    let u0 = b0*$vddval
    alter vband4 dc = $&u4
    alter vband3 dc = $&u3
    alter vband2 dc = $&u2
    alter vband1 dc = $&u1
    alter vband0 dc = $&u0
    tran 3.6p 8n
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(clkout_p)=v(clkout_n) rise=1 td=3.5n
    meas tran tlast when v(clkout_p)=v(clkout_n) rise=6 td=3.5n
    let f = 0
    if tlast > tfirst
      let f = 5/(tlast - tfirst)/1e9
    end
    set fval = "$&f"
    setplot const
    destroy all
    let f = $fval
    if f = 0
      let nfail = nfail + 1
    end
    if $vc = 0.8
      let fmin[b] = f
    end
    if $vc = 1.3
      let fmid[b] = f
    end
    if $vc = 1.8
      let fmax[b] = f
    end
    echo band=$&b vctrl=$vc f_ghz=$&f
    let b = b + 1
  end
end

* SUMMARY
let line_low_ghz = fmin[0]
let line_high_ghz = fmax[31]
let worst = 1
let b = 0
while b < 31
  let share = (fmax[b] - fmin[b+1])/(fmax[b] - fmin[b])
  if share < worst
    let worst = share
  end
  let b = b + 1
end
let band_overlap_pct = 100*worst
echo failed_runs = $&nfail
* A run without enough edges would leave a zero that passes line_low, so no figure is printed then.
if nfail = 0
  echo line_low_ghz = $&line_low_ghz
  echo line_high_ghz = $&line_high_ghz
  echo band_overlap_pct = $&band_overlap_pct
end

* BAND NEAREST 3.2 GHZ AT VCTRL = 1.3 V
let best = 0
let b = 0
while b < 32
  if abs(fmid[b] - 3.2) < abs(fmid[best] - 3.2)
    let best = b
  end
  let b = b + 1
end
let b = best
let b4 = floor(b/16)
let b3 = floor(b/8) - 2*b4
let b2 = floor(b/4) - 2*floor(b/8)
let b1 = floor(b/2) - 2*floor(b/4)
let b0 = b - 2*floor(b/2)
let u4 = b4*$vddval
let u3 = b3*$vddval
let u2 = b2*$vddval
let u1 = b1*$vddval
let u0 = b0*$vddval
alter vband4 dc = $&u4
alter vband3 dc = $&u3
alter vband2 dc = $&u2
alter vband1 dc = $&u1
alter vband0 dc = $&u0

* FINE GAIN AT BOTH ENDS
let tper = vector(4)
let k = 0
foreach vc 0.8 0.9 1.7 1.8
  alter vvctrl dc = $vc
  tran 3.6p 8n
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(clkout_p)=v(clkout_n) rise=1 td=3.5n
  meas tran tlast when v(clkout_p)=v(clkout_n) rise=6 td=3.5n
  set tval = "$&tlast"
  set tval0 = "$&tfirst"
  setplot const
  destroy all
  let tper[k] = ($tval - $tval0)/5
  let k = k + 1
end
let dtdv_low_ps = (tper[1] - tper[0])/0.1*1e12
let dtdv_high_ps = (tper[3] - tper[2])/0.1*1e12
let ndtdv_low_ps = -8*dtdv_low_ps
let ndtdv_high_ps = -8*dtdv_high_ps
echo fine_band = $&best
echo dtdv_low_ps_per_v = $&dtdv_low_ps
echo dtdv_high_ps_per_v = $&dtdv_high_ps
echo n8_dtdv_low_ps_per_v = $&ndtdv_low_ps
echo n8_dtdv_high_ps_per_v = $&ndtdv_high_ps

* SUPPLY CURRENTS AND CLKOUT LEVELS
alter vvctrl dc = 1.3
tran 3.6p 8n
meas tran icc avg i(vcc) from=3.5n to=8n
meas tran idd avg i(vdd) from=3.5n to=8n
meas tran tfirst when v(clkout_p)=v(clkout_n) rise=1 td=3.5n
meas tran tlast when v(clkout_p)=v(clkout_n) rise=6 td=3.5n
meas tran hi max v(clkout_p) from=3.5n to=8n
meas tran lo min v(clkout_p) from=3.5n to=8n
let f = 5/(tlast - tfirst)/1e9
let icc_ma = -1000*icc
let idd_ua = -1e6*idd
let swing_mv = 1000*(hi - lo)
echo supply_band = $&best
echo supply_f_ghz = $&f
echo icc_ma = $&icc_ma
echo idd_ua = $&idd_ua
echo clkout_swing_mv = $&swing_mv
echo clkout_high_v = $&hi
echo clkout_low_v = $&lo
.endc
.end
