* line_step_tb: ring period against time after VCTRL and band steps
.include build/corners/tt_27C.spice
.include ../circuits/mux.sp
.include ../circuits/delay.sp
.include ../circuits/gate.sp
.include ../circuits/line_bias.sp
.include ../circuits/ring.sp

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccl vccl 0 {vcc}
Vccb vccb 0 {vcc}
Iref vccb iref 100u

* BAND 15, THEN 16 AT 46 NS
vband0 band0 0 pwl(0 {vdd} 46n {vdd} 46.05n 0)
vband1 band1 0 pwl(0 {vdd} 46n {vdd} 46.05n 0)
vband2 band2 0 pwl(0 {vdd} 46n {vdd} 46.05n 0)
vband3 band3 0 pwl(0 {vdd} 46n {vdd} 46.05n 0)
vband4 band4 0 pwl(0 0 46n 0 46.05n {vdd})
vline_on line_on 0 {vdd}

* VCTRL STEPS BEHIND THE FILTER RESISTOR
* 1.30 to 1.35 V at 10 ns, to 1.75 V at 22 ns, back to 1.30 V at 34 ns
Vvctrl vctrl_src 0 pwl(0 1.3 10n 1.3 10.02n 1.35 22n 1.35 22.02n 1.75 34n 1.75 34.02n 1.3)
Rvctrl vctrl_src vctrl 500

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
+ itail vload vcc vdd 0 ring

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
tran 0.5p 58n

* CLKOUT CROSSINGS
let ncross = 600
let tc = vector(ncross)
let n = 0
let tx = 0
let tprev = 0
let k = 1
* The scan stops at the last crossing, so no measurement runs past the data and fails.
meas tran tlast when v(clkout_p)=v(clkout_n) cross=LAST
while k <= ncross
  meas tran tx when v(clkout_p)=v(clkout_n) cross=$&k
  if tx <= tprev
    break
  end
  let tc[n] = tx
  let tprev = tx
  let n = n + 1
  let k = k + 1
  if tx >= tlast
    break
  end
end
echo crossings = $&n

* HALF PERIODS AND PERIODS
echo
echo index time_ns half_ps period_ps vload_v itail_v
let i = 2
while i < n
  let half = 1e12*(tc[i] - tc[i-1])
  let per = 1e12*(tc[i] - tc[i-2])
  let tns = 1e9*tc[i]
  let tnow = tc[i]
  meas tran vl find v(xdut.vload) at=$&tnow
  meas tran vt find v(xdut.itail) at=$&tnow
  echo $&i $&tns $&half $&per $&vl $&vt
  let i = i + 1
end

* SETTLING AFTER EACH STEP
* Periods are averaged over the last 2 ns before a step and before the next one.
let tstep = vector(4)
let tstep[0] = 10n
let tstep[1] = 22n
let tstep[2] = 34n
let tstep[3] = 46n
let tend = vector(4)
let tend[0] = 22n
let tend[1] = 34n
let tend[2] = 46n
let tend[3] = 58n
echo
let s = 0
while s < 4
  let ts = tstep[s]
  let te = tend[s]
  let p0 = 0
  let n0 = 0
  let pf = 0
  let nf = 0
  let i = 2
  while i < n
    let per = tc[i] - tc[i-2]
    if tc[i] < ts
      if tc[i] > ts - 2n
        let p0 = p0 + per
        let n0 = n0 + 1
      end
    end
    if tc[i] < te
      if tc[i] > te - 2n
        let pf = pf + per
        let nf = nf + 1
      end
    end
    let i = i + 1
  end
  let p0 = p0/n0
  let pf = pf/nf
  let t10 = 0
  let t90 = 0
  let tin = 0
  let tail = 0
  let i = 2
  while i < n
    let per = tc[i] - tc[i-2]
    if tc[i] > ts
      if tc[i] < te
        let share = (per - p0)/(pf - p0)
        if t10 = 0
          if share >= 0.1
            let t10 = tc[i] - ts
          end
        end
        if t90 = 0
          if share >= 0.9
            let t90 = tc[i] - ts
          end
        end
        if abs(share - 1) > 0.1
          let tin = tc[i] - ts
        end
        if tc[i] > ts + 2.5n
          let dev = abs(per - pf)/pf
          if dev > tail
            let tail = dev
          end
        end
      end
    end
    let i = i + 1
  end
  let p0ps = 1e12*p0
  let pfps = 1e12*pf
  let t10ns = 1e9*t10
  let t90ns = 1e9*t90
  let rise = t90ns - t10ns
  let tinns = 1e9*tin
  let tailpct = 100*tail
  echo step=$&s t_ns=$&ts period_before_ps=$&p0ps period_after_ps=$&pfps
  * Each period sample spans one period, so a step that is complete within it shows t10 = t90.
  if rise > 0
    echo step=$&s t10_ns=$&t10ns t90_ns=$&t90ns settle_10_90_ns=$&rise last_outside_10pct_ns=$&tinns tail_after_2n5_pct=$&tailpct
  else
    let bound = 1e9*pf
    echo step=$&s t10_ns=$&t10ns t90_ns=$&t90ns settle_10_90_ns_under=$&bound last_outside_10pct_ns=$&tinns tail_after_2n5_pct=$&tailpct
  end
  let s = s + 1
end
.endc
.end
