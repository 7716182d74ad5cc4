* bias block start-up testbench (run with a corner header first on the command line)
.include circuits/bias.sp

* SUPPLIES
Vcc vcc 0 pwl(0 {vcc} 1 {vcc})
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})

* BIAS WITH ITS RECEIVERS
* Six pins sink in hv NMOS diodes as in the blocks, the seventh in an npn
* diode to cover the lowest pin voltage.
Xbias a1 a2 a3 a4 a5 a6 a7 vmid vfast 0 vcc vdd 0 bias
Va1 a1 d1 0
Va7 a7 d7 0
Xd1 d1 d1 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd2 a2 a2 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd3 a3 a3 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd4 a4 a4 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd5 a5 a5 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd6 a6 a6 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
Xd7 d7 d7 0 0 npn13G2 Nx=1

* FILTER PRESET LOADS
Rmid vmid cmid 2k
Cmid cmid 0 0.6p
Rfast vfast cfast 2k
Cfast cfast 0 0.6p

.options method=trap xmu=0.4 reltol=1e-4
.control
* OPERATING POINT BY PSEUDO-TRANSIENT
optran 0 0 0 100p 20n 0
tran 0.1n 20n 0 0.1n
let vnom = v(vcc)[0]
let vdnom = v(vdd)[0]
let inmos = i(va1) * 1e6
let inpn = i(va7) * 1e6
meas tran vbg_start find v(xbias.vbg) at=0
meas tran nmos_start find inmos at=0
meas tran npn_start find inpn at=0
meas tran vmid_start find v(vmid) at=0
meas tran vfast_start find v(vfast) at=0
meas tran vbg_20ns find v(xbias.vbg) at=20n
meas tran nmos_20ns find inmos at=20n
meas tran npn_20ns find inpn at=20n
meas tran vmid_20ns find v(vmid) at=20n
meas tran vfast_20ns find v(vfast) at=20n
set vnom = "$&vnom"
set vdnom = "$&vdnom"

* POWER-UP RAMPS
* Settling is the last time a signal leaves the 1 % band around its value
* 300 ns after the ramp, and is given from the end of the ramp.
foreach ramp 2e-9 20e-9 1e-6
  let tend = $ramp + 299n
  set tstop = "$&tend"
  let tend2 = tend + 1n
  set tstop2 = "$&tend2"
  alter @vcc[pwl] = [ 0 0 $ramp $vnom 1 $vnom ]
  alter @vdd[pwl] = [ 0 0 $ramp $vdnom 1 $vdnom ]
  tran 0.05n $tstop2 0 0.2n uic
  let inmos = i(va1) * 1e6
  let inpn = i(va7) * 1e6
  let vbg = v(xbias.vbg)
  let vm = v(vmid)
  let vf = v(vfast)
  foreach sig vbg inmos inpn vm vf
    let wave = $sig
    meas tran vfin find wave at=$tstop
    let err = abs(wave / vfin - 1)
    meas tran tlast when err=0.01 cross=last
    let settle = (tlast - $ramp) * 1e9
    echo "ramp_$ramp $sig final = $&vfin settle_ns = $&settle"
  end
end
.endc
.end
