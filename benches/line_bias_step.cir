* LINE BIAS ON A STEPPED VCTRL
* VCTRL steps by vstep at tstep. vfine follows through the fine input's pole, and the charge that
* the source delivers is what the pole's capacitor takes from VCTRL.

Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 pwl(0 {vlock} {tstep} {vlock} {tstep+2p} {vlock+vstep})
Vline_on line_on 0 {vdd}

Xbias iref_line spare_div2 spare_div34 spare_pdc spare_pump spare_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare1 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare2 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare3 spare_pdc spare_pdc vss vss npn13G2 Nx=1
Xspare4 spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare5 spare_drv spare_drv vss vss npn13G2 Nx=1
Xspare6 spare_conv spare_conv vss vss npn13G2 Nx=1
Xline band0 band1 band2 band3 band4 vctrl iref_line line_on itail vload vcc vdd vss line_bias
