* SUPPLY RAMP BODY
* Both supplies rise from 0 V through the source impedance of the other benches. CLKIN is held low
* and SEL high until tstart, when SEL falls and the ring runs free.

* SUPPLIES THROUGH A SOURCE IMPEDANCE
Vvcc vcc_src 0 pwl(0 0 {ramp} {vcc})
Rvcc vcc_src vcc 0.1
Cvcc vcc 0 100n
Vvdd vdd_src 0 pwl(0 0 {ramp} {vdd})
Rvdd vdd_src vdd 0.1
Cvdd vdd 0 100n
Vvss vss 0 0

* REFERENCE AND SELECT FROM CML-LEVEL SOURCES
* The low side of each pair ramps with VCC, so that no input is driven below ground while VCC is low.
Vrefp refp_src vcc pwl(0 0 {ramp} -0.3)
Rrefp refp_src clkin_p 50
Rrefn vcc clkin_n 50
Vselp selp_src vcc pwl(0 0 {tstart} 0 {tstart+50p} -0.3)
Vseln seln_src vcc pwl(0 0 {ramp} -0.3 {tstart} -0.3 {tstart+50p} 0)
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100

* CONTROLS
Vband0 band0 0 pwl(0 0 {ramp} {vdd*bit0})
Vband1 band1 0 pwl(0 0 {ramp} {vdd*bit1})
Vband2 band2 0 pwl(0 0 {ramp} {vdd*bit2})
Vband3 band3 0 pwl(0 0 {ramp} {vdd*bit3})
Vband4 band4 0 pwl(0 0 {ramp} {vdd*bit4})
Vvctrl vctrl 0 pwl(0 0 {ramp} {vctrl})
Vline_on line_on 0 pwl(0 0 {ramp} {vdd})

* BIAS, SPARE OUTPUTS INTO DIODE LOADS
* A zero-volt meter sits in the line's reference, and another in the pump's, which relock needs.
Xbias iref_line spare_div2 spare_div34 spare_pdc iref_pump iref_drv spare_conv vmid vfast 0 vcc vdd vss bias
Viref_line iref_line iref_ring 0
Viref_pump iref_pump spare_pump 0
Xspare1 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare2 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare3 spare_pdc spare_pdc vss vss npn13G2 Nx=1
Xspare4 spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare5 spare_conv spare_conv vss vss npn13G2 Nx=1

* RING
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_ring line_on
+ itail vload vcc vdd vss ring

* CLKOUT LOADS: DETECTOR, DIVIDERS, DRIVER INTO THE CLOCK LOAD
Xload_pdc clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xload_div2 clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xload_div34 clkout_p clkout_n vcc vss pair_load rload=600 rtail=1.6k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f
