Divider testbench: div2 and div34 behind a ring stand-in, lock timing and rate limits
.include build/corners/tt_27C.spice
.include circuits/div2.sp
.include circuits/div34.sp
.include benches/cml_stand_ins.sp
.include benches/div/ring_model.sp

.param tclk=312.5p nref=8 n8=1 tref={nref*tclk} tedge=25p tramp=0.5n thold=20n t0=1.5n

* SUPPLIES
* Everything ramps up from zero, because the many latches leave the operating point
* without a unique solution.
Vcc vcc 0 pwl(0 0 {tramp} {vcc})
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vcl vccl 0 pwl(0 0 {tramp} {vcc}) $ loads and stand-ins
Iref2 vccl iref2 pwl(0 0 {tramp} 100u)
Iref3 vccl iref3 pwl(0 0 {tramp} 100u)

* CONTROLS
Vhold hold 0 pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold+50p} 0)
Von divider_on 0 pwl(0 0 {tramp} {vdd})
Bn8 n8_h 0 V = {n8}*v(vccl)
Bn8b n8_hb 0 V = {1-n8}*v(vccl)

* CLKIN
Vpulse cpulse 0 pulse(-1 1 {t0-tedge/2+0.1p} {tedge} {tedge} {tref/2-tedge} {tref})
Bip ip 0 V = v(vccl)*(0.94+0.06*v(cpulse))
Bin in 0 V = v(vccl)*(0.94-0.06*v(cpulse))
Rip ip clkin_p 50
Rin in clkin_n 50

* RING STAND-IN AND DIVIDER
Xring clkin_p clkin_n sel_p sel_n clk_p clk_n vccl ring_model tclk={tclk} tref={tref} t0={t0} tedge={tedge}
Xdiv2 clk_p clk_n half_p half_n hold iref2 divider_on vcc vdd 0 div2
Xdiv34 clk_p clk_n half_p half_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n
+ iref3 divider_on vcc vdd 0 div34

* NEXT STAGES
Cclk_p clk_p 0 20f $ clkout route from the ring
Cclk_n clk_n 0 20f
Cclkin_p clkin_p 0 10f
Cclkin_n clkin_n 0 10f
Xmux sel_p sel_n vccl 0 follower_load
Xdetsel sel_p sel_n vccl 0 pair_load
Xdetdivn1 divn_p divn_n vccl 0 pair_load
Xdetdivn2 divn_p divn_n vccl 0 pair_load

.options method=trap

* The waveforms are checked by python3 -m mdllclock.divider, which runs this deck.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The default nine digits cannot tell apart the shortest time steps near a breakpoint.
set numdgt=16
shell rm -f div_run_*

* LOCK TIMING AT N = 8 AND 6
foreach nn 8 6
  let tclk = 2.5e-9/$nn
  let n8 = ($nn - 6)/2
  alterparam nref=$nn
  alterparam tclk=$&tclk
  alterparam n8=$&n8
  reset
  let tmax = tclk/100
  tran 1p 38n 0 $&tmax
  let ck = v(clk_p)-v(clk_n)
  let ci = v(clkin_p)-v(clkin_n)
  let sel = v(sel_p)-v(sel_n)
  let divn = v(divn_p)-v(divn_n)
  let half = v(half_p)-v(half_n)
  let icc = -i(vcc)
  let idd = -i(vdd)
  wrdata div_run_lock_n$nn ck ci sel divn half icc idd
end

* RATE LIMITS AT N = 8
foreach fghz 1.0 1.8 3.4 5.0 5.3 5.6 6.0 6.5 7.0 7.5 8.0
  let tclk = 1e-9/$fghz
  alterparam nref=8
  alterparam tclk=$&tclk
  alterparam n8=1
  reset
  let tmax = tclk/100
  if tmax > 4e-12
    let tmax = 4e-12
  end
  let tstop = 21e-9 + 7*8*tclk
  tran 1p $&tstop 0 $&tmax
  let ck = v(clk_p)-v(clk_n)
  let ci = v(clkin_p)-v(clkin_n)
  let sel = v(sel_p)-v(sel_n)
  let divn = v(divn_p)-v(divn_n)
  let half = v(half_p)-v(half_n)
  let icc = -i(vcc)
  let idd = -i(vdd)
  wrdata div_run_rate_f$fghz ck ci sel divn half icc idd
end
.endc
.end
