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
