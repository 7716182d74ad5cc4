* Output driver testbench (run with a corner header first on the command line)
.include circuits/driver.sp
.include benches/cml_stand_ins.sp
.include benches/drvconv/iref_source.sp

.param period=303p
.options method=trap xmu=0.4

* SUPPLIES
Vvcc vcc 0 {vcc}
Vvcc_src vcc_src 0 {vcc}
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Xiref iref vcc_src vss iref_source

* CLOCK THROUGH 50 OHM AND A CML STAGE
Vclkp clkp_src 0 pulse({vcc-0.3} {vcc} 50p 25p 25p {period/2-25p} {period})
Vclkn clkn_src 0 pulse({vcc} {vcc-0.3} 50p 25p 25p {period/2-25p} {period})
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50
Xsource clk_p clk_n in_p in_n vcc_src vss cml_source

* DRIVER INTO THE CLOCK LOAD
Xdut in_p in_n out_p out_n iref vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f

.control
set noaskquit
let freqs = vector(4)
let freqs[0] = 3.2e9
let freqs[1] = 3.3e9
let freqs[2] = 1.8e9
let freqs[3] = 5.3e9
let k = 0
while k < 4
  let per = 1/freqs[k]
  alterparam period = $&per
  reset
  let tstop = 20*per
  let tstep = per/80
  tran $&tstep $&tstop 0 $&tstep
  let tstart = 12*per
  let din = v(in_p) - v(in_n)
  let dout = v(out_p) - v(out_n)
  * delays, rising and falling, over the last 7 cycles
  * A failed measurement keeps its old value, so each is preset and checked.
  let dsum = 0
  let n = 0
  let failed = 0
  let c = 13
  while c <= 19
    let dr = 1
    let df = 1
    meas tran dr trig din val=0 rise=$&c targ dout val=0 rise=$&c
    meas tran df trig din val=0 fall=$&c targ dout val=0 fall=$&c
    if (dr > 0) & (dr < per/2) & (df > 0) & (df < per/2)
      let dsum = dsum + dr + df
      let n = n + 2
    else
      let failed = failed + 1
    end
    let c = c + 1
  end
  if failed > 0
    echo "driver delay measurement failed $&failed times"
  end
  let delay_ps = 1e12*dsum/n
  meas tran vmax max dout from=$&tstart to=$&tstop
  meas tran vmin min dout from=$&tstart to=$&tstop
  meas tran ivcc avg i(Vvcc) from=$&tstart to=$&tstop
  meas tran outp_hi max v(out_p) from=$&tstart to=$&tstop
  meas tran outp_lo min v(out_p) from=$&tstart to=$&tstop
  let vce_max = 0
  let vce_max = max(vce_max, vecmax(v(xdut.coll_n)-v(xdut.tail)))
  let vce_max = max(vce_max, vecmax(v(xdut.coll_p)-v(xdut.tail)))
  let vce_max = max(vce_max, vecmax(v(vcc)-v(out_p)))
  let vce_max = max(vce_max, vecmax(v(vcc)-v(out_n)))
  let tail_min = min(vecmin(v(xdut.tail)), min(vecmin(v(out_p)), vecmin(v(out_n))))
  let f_ghz = freqs[k]/1e9
  let swing_mv = 1000*(vmax-vmin)
  let ivcc_ma = -1000*ivcc
  let hi = outp_hi
  let lo = outp_lo
  echo "f_ghz = $&f_ghz"
  echo "driver_delay_ps = $&delay_ps"
  echo "driver_swing_mvppd = $&swing_mv"
  echo "driver_ivcc_ma = $&ivcc_ma"
  echo "out_p_high_v = $&hi  out_p_low_v = $&lo"
  echo "npn_vce_max_v = $&vce_max  sink_vds_min_v = $&tail_min"
  let k = k + 1
end
.endc
.end
