* WAKE OF THE LINE
* The line bias and ring of the line sweep start in standby. line_on rises at twake, the MUX passes
* the next CLKIN edge with SEL still high, as the held divider leaves it, and SEL then falls so that
* the ring runs free.

* REFERENCE THROUGH 50 OHM
Vrefp refp_src vcc pulse(-0.3 0 0.5n 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 0.5n 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* SELECT FROM A CML-LEVEL SOURCE
Vselp selp_src vcc pwl(0 0 {trelease} 0 {trelease+25p} -0.3)
Vseln seln_src vcc pwl(0 -0.3 {trelease} -0.3 {trelease+25p} 0)
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100

* CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on_src 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
Rline_on line_on_src line_on 500

* BIAS, SPARE OUTPUTS INTO DIODE LOADS
Xbias iref_line spare_div2 spare_div34 spare_pdc spare_pump iref_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare1 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare2 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare3 spare_pdc spare_pdc vss vss npn13G2 Nx=1
Xspare4 spare_pump spare_pump vss vss npn13G2 Nx=1
Xspare5 spare_conv spare_conv vss vss npn13G2 Nx=1

* RING
Xring clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref_line line_on
+ itail vload vcc vdd vss ring

* CLKOUT LOADS, AS IN THE LINE SWEEP
Xload clkout_p clkout_n vcc vss pair_load rload=600 rtail=3k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f
