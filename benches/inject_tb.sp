* Ring injection testbench: per-cycle periods and the injected edge through the real and dummy MUX (run with a corner header first on the command line)
.include circuits/mux.sp
.include circuits/delay.sp
.include circuits/line_bias.sp
.include circuits/ring.sp
.include circuits/bias.sp
.include circuits/pdc.sp
.include circuits/driver.sp
.include benches/cml_stand_ins.sp
.include benches/inject/dummy_copy.sp
.include benches/supplies.cir

* BAND AND VCTRL OF THE LOOP'S LOCK AT EACH CORNER, PICKED FROM THE SUPPLY
* VCTRL is set so that the ring's own period is within 0.2 ps of 312.5 ps in this testbench.
.param band={vcc < 2.45 ? 31 : vcc > 2.55 ? 3 : 14}
.param vctrl={vcc < 2.45 ? 1.325 : vcc > 2.55 ? 1.513 : 1.31}
.param tselr=25p tself=30p
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16)}

* REFERENCE THROUGH 50 OHM, RISING EDGES AT 1 NS + K * 2.5 NS
Vrefp refp_src vcc pulse(-0.3 0 {1n-12.5p} 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 {1n-12.5p} 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* SEL AND DIV_N AT THE DIVIDER'S LOCK TIMING
* SEL rises tselr after the N-th falling edge of CLKOUT and falls tself after CLKIN rises.
* DIV_N is low for the last CLKOUT cycle before injection.
Vselp selp_src vcc pulse(-0.3 0 {1n-156.25p+tselr-10p} 20p 20p {156.25p+tself-tselr-20p} 2.5n)
Vseln seln_src vcc pulse(0 -0.3 {1n-156.25p+tselr-10p} 20p 20p {156.25p+tself-tselr-20p} 2.5n)
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100
Vdivp divp_src vcc pulse(0 -0.3 {1n-156.25p+25p-10p} 20p 20p 292.5p 2.5n)
Vdivn divn_src vcc pulse(-0.3 0 {1n-156.25p+25p-10p} 20p 20p 292.5p 2.5n)
Rdivp divp_src divn_p 100
Rdivn divn_src divn_n 100

* CODES AND CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on 0 {vdd}
Vcal_on cal_on 0 0
Vpump_on pump_on 0 {vdd}
Vswap_h swap_h 0 0
Vswap_hb swap_hb 0 {vcc}

* BIAS
Xbias iref_line spare_div2 spare_div34 iref_pdc spare_pump iref_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare1 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare2 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare3 spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare4 spare_conv spare_conv vss vss npn13G2 Nx=1

* RING AND DETECTOR
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ vcc vdd vss ring
Xpdc clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on
+ up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref_pdc vcc vdd vss pdc
Xload_up up_p up_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn1 dn1_p dn1_n vcc vss pair_load rload=600 rtail=1.6k
Xload_dn2 dn2_p dn2_n vcc vss pair_load rload=600 rtail=1.6k
Xload_early early_p early_n vcc vss pair_load rload=600 rtail=1.6k
Xload_inwin inwin_p inwin_n vcc vss pair_load rload=600 rtail=1.6k

* DUMMY MUX COPIES WITH ADDED LOAD, DRIVEN FROM THE REAL CLOCK NODES WITHOUT LOADING THEM
Ebp bp 0 clkin_p 0 1
Ebn bn 0 clkin_n 0 1
Eap ap 0 clkout_p 0 1
Ean an 0 clkout_n 0 1
Xcopy0 bp bn ap an ckr0_p ckr0_n cko0_p cko0_n vcc vss dummy_copy cload=0
Xcopy1 bp bn ap an ckr1_p ckr1_n cko1_p cko1_n vcc vss dummy_copy cload=20f
Xcopy2 bp bn ap an ckr2_p ckr2_n cko2_p cko2_n vcc vss dummy_copy cload=40f
Xcopy3 bp bn ap an ckr3_p ckr3_n cko3_p cko3_n vcc vss dummy_copy cload=80f

* OTHER LOADS: DIVIDERS ON CLKOUT, DIVIDER AND CONVERTER ON CLKIN, DRIVER INTO THE CLOCK LOAD
Xload_div2 clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xload_div34 clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xload_div34_ref clkin_p clkin_n vcc vss pair_load rload=600 rtail=1.6k
Xload_conv clkin_p clkin_n vcc vss pair_load rload=600 rtail=1.6k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f

.options method=gear xmu=0.4 reltol=1e-4 gmin=1e-10 klu
.control
* SEL timing can be set from the command line, as -D sel_rise=100e-12 or -D sel_fall=60e-12.
if $?sel_rise
  alterparam tselr = $sel_rise
  reset
end
if $?sel_fall
  alterparam tself = $sel_fall
  reset
end

* The pseudo-transient start outlasts the bandgap, as in the line sweep.
optran 0 0 0 1n 200n 0
save v(vcc) v(clkin_p) v(clkin_n) v(clkout_p) v(clkout_n) v(xring.mux_p) v(xring.mux_n) v(sel_p) v(sel_n)
+ v(xpdc.ckr_p) v(xpdc.ckr_n) v(xpdc.cko_p) v(xpdc.cko_n) v(xpdc.vbb)
+ v(ckr0_p) v(ckr0_n) v(cko0_p) v(cko0_n) v(ckr1_p) v(ckr1_n) v(cko1_p) v(cko1_n)
+ v(ckr2_p) v(ckr2_n) v(cko2_p) v(cko2_n) v(ckr3_p) v(ckr3_n) v(cko3_p) v(cko3_n)
tran 1p 31.5n 0 2p
let clkin = v(clkin_p) - v(clkin_n)
let clkout = v(clkout_p) - v(clkout_n)
let mux = v(xring.mux_p) - v(xring.mux_n)
let ckr = v(xpdc.ckr_p) - v(xpdc.ckr_n)
let cko = v(xpdc.cko_p) - v(xpdc.cko_n)
let sel = v(sel_p) - v(sel_n)
let ckr_se = v(xpdc.ckr_p) - v(xpdc.vbb)
let cko_se = v(xpdc.cko_p) - v(xpdc.vbb)
let ckr0 = v(ckr0_p) - v(ckr0_n)
let cko0 = v(cko0_p) - v(cko0_n)
let ckr1 = v(ckr1_p) - v(ckr1_n)
let cko1 = v(cko1_p) - v(cko1_n)
let ckr2 = v(ckr2_p) - v(ckr2_n)
let cko2 = v(cko2_p) - v(cko2_n)
let ckr3 = v(ckr3_p) - v(ckr3_n)
let cko3 = v(cko3_p) - v(cko3_n)
let clkout_rate = deriv(clkout)
let side_rate = deriv(v(clkout_p))
let clkin_rate = deriv(clkin)

* PER REFERENCE PERIOD
* F0 is the injected falling edge of CLKOUT after the previous reference edge, F8 this period's.
* a is the detector's error at the dummy MUX outputs, so the loop in lock would make it zero
* and leave the period error less a. The detector's gates and samplers take each dummy output
* single-ended against vbb, so that crossing is the one the trimmed loop aligns. The MUX part compares the real MUX's injected and ring
* paths with the dummy's CLKIN and CLKOUT paths, at their output crossings.
let tref = 2.5e-9
let tout = 312.5e-12
let first = 3
let last = 11
let nper = last - first + 1
let perr = vector(nper)
let aerr = vector(nper)
let struct = vector(nper)
let muxerr = vector(nper)
let selock = vector(nper)
let k = first
while k le last
  let tprev = 1e-9 + (k - 1) * tref - 100e-12
  let tnom = 1e-9 + k * tref - 100e-12
  let tin = -1
  meas tran tin when clkin=0 rise=1 td=$&tnom
  let fall = vector(9)
  let j = 0
  while j le 8
    let f = -1
    let count = j + 1
    meas tran f when clkout=0 fall=$&count td=$&tprev
    let fall[j] = f
    let j = j + 1
  end
  let periods = (fall[1,8] - fall[0,7]) * 1e12
  let others = mean(periods[0,6])
  let perr[k - first] = periods[7] - others

  let tlast = tin - 1.5 * tout
  let tr7 = -1
  meas tran tr7 when clkout=0 rise=1 td=$&tlast
  let tearly = tin - tout / 2
  let trn = -1
  meas tran trn when clkout=0 rise=1 td=$&tearly
  let tm7 = -1
  meas tran tm7 when mux=0 rise=1 td=$&tr7
  let tmi = -1
  meas tran tmi when mux=0 rise=1 td=$&tin
  let tckr = -1
  meas tran tckr when ckr=0 rise=1 td=$&tin
  let tcko = -1
  meas tran tcko when cko=0 rise=1 td=$&trn
  let tckrs = -1
  meas tran tckrs when ckr_se=0 rise=1 td=$&tin
  let tckos = -1
  meas tran tckos when cko_se=0 rise=1 td=$&trn
  let tf7 = -1
  meas tran tf7 when clkout=0 fall=1 td=$&tm7
  let tpre = tin - 100e-12
  meas tran muxlow min mux from=$&tpre to=$&tin

  let failed = (tin lt 0) + (tr7 lt 0) + (trn lt 0) + (tm7 lt 0) + (tmi lt 0) + (tckr lt 0) + (tcko lt 0) + (tckrs lt 0) + (tckos lt 0) + (tf7 lt 0) + (vecmin(fall) lt 0)
  if failed gt 0
    echo "ERROR: a crossing of reference period $&k was not found"
  end
  let half_n = (trn - fall[7]) * 1e12
  let half_ring = (tr7 - fall[6]) * 1e12
  let sel_shift = half_n - half_ring
  echo "ref=$&k last_rising_half_ps=$&half_n ring_rising_half_ps=$&half_ring sel_shift_ps=$&sel_shift"
  let d12_in = (fall[8] - tmi) * 1e12
  let d12_ring = (tf7 - tm7) * 1e12
  let se_error = (tckrs - tckos) * 1e12
  let lock_se = perr[k - first] - se_error
  let selock[k - first] = lock_se
  echo "ref=$&k d1d2_injected_ps=$&d12_in d1d2_ring_ps=$&d12_ring detector_error_single_ended_ps=$&se_error error_in_lock_single_ended_ps=$&lock_se"
  let real_in = (tmi - tin) * 1e12
  let real_ring = (tm7 - tr7) * 1e12
  let dummy_in = (tckr - tin) * 1e12
  let dummy_ring = (tcko - trn) * 1e12
  let aerr[k - first] = (tckr - tcko) * 1e12
  let struct[k - first] = perr[k - first] - aerr[k - first]
  let muxerr[k - first] = (real_in - real_ring) - (dummy_in - dummy_ring)
  let pe = perr[k - first]
  let ae = aerr[k - first]
  let se = struct[k - first]
  let me = muxerr[k - first]
  let low = muxlow * 1e3
  let me_se = (real_in - real_ring) - ((tckrs - tin) - (tckos - trn)) * 1e12
  echo "ref=$&k periods_ps=$&periods"
  echo "ref=$&k period_error_ps=$&pe detector_error_ps=$&ae error_in_lock_ps=$&se"
  echo "ref=$&k real_mux_clkin_ps=$&real_in real_mux_clkout_ps=$&real_ring dummy_clkin_ps=$&dummy_in dummy_clkout_ps=$&dummy_ring mux_mismatch_ps=$&me mux_mismatch_single_ended_ps=$&me_se mux_start_mv=$&low"
  foreach copy 0 1 2 3
    let tc_r = -1
    let tc_o = -1
    meas tran tc_r when ckr$copy=0 rise=1 td=$&tin
    meas tran tc_o when cko$copy=0 rise=1 td=$&trn
    let copy_in = (tc_r - tin) * 1e12
    let copy_ring = (tc_o - trn) * 1e12
    let copy_mismatch = (real_in - real_ring) - (copy_in - copy_ring)
    echo "ref=$&k copy=$copy copy_clkin_ps=$&copy_in copy_clkout_ps=$&copy_ring copy_mismatch_ps=$&copy_mismatch"
  end
  let k = k + 1
end
let pmean = mean(perr)
let smean = mean(struct)
let mmean = mean(muxerr)
let amean = mean(aerr)
let semean = mean(selock)
echo "mean period_error_ps=$&pmean detector_error_ps=$&amean error_in_lock_ps=$&smean error_in_lock_single_ended_ps=$&semean mux_mismatch_ps=$&mmean"

* RING WAVEFORM OVER THE LAST REFERENCE PERIOD, AWAY FROM THE INJECTED CYCLE
let tw0 = 1e-9 + 10 * tref + 3 * tout
let tw1 = tw0 + 3 * tout
meas tran hi max v(clkout_p) from=$&tw0 to=$&tw1
meas tran lo min v(clkout_p) from=$&tw0 to=$&tw1
meas tran trise when clkout=0 rise=1 td=$&tw0
meas tran tfall when clkout=0 fall=1 td=$&tw0
meas tran srise find clkout_rate at=$&trise
meas tran sfall find clkout_rate at=$&tfall
meas tran sside find side_rate at=$&trise
meas tran chi max v(clkin_p) from=$&tw0 to=$&tw1
meas tran clo min v(clkin_p) from=$&tw0 to=$&tw1
let tclk = 1e-9 + 10 * tref
meas tran cslope find clkin_rate at=$&tclk
let swing = (hi - lo) * 1e3
meas tran vccnow avg v(vcc) from=$&tw0 to=$&tw1
let top = (vccnow - hi) * 1e3
let bottom = (vccnow - lo) * 1e3
let rate_rise = srise * 1e-9
let rate_fall = sfall * 1e-9
let rate_side = sside * 1e-9
let cswing = (chi - clo) * 1e3
let crate = cslope * 1e-9
echo "clkout high_mv_under_vcc=$&top low_mv_under_vcc=$&bottom"
echo "clkout swing_mv_per_side=$&swing diff_rate_rise_mv_per_ps=$&rate_rise diff_rate_fall_mv_per_ps=$&rate_fall side_rate_mv_per_ps=$&rate_side"
echo "clkin swing_mv_per_side=$&cswing diff_rate_mv_per_ps=$&crate"
set wr_singlescale
set wr_vecnames
wrdata inject.txt clkout clkin mux ckr cko sel v(clkout_p) v(clkout_n)
quit
.endc
.end
