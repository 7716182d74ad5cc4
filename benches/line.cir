* LINE SWEEP BODY
* The ring runs free with SEL low. CLKIN passes for the first 1.2 ns to start it from a real edge.

* REFERENCE THROUGH 50 OHM
Vrefp refp_src vcc pulse(-0.3 0 0.5n 25p 25p 1.225n 2.5n)
Vrefn refn_src vcc pulse(0 -0.3 0.5n 25p 25p 1.225n 2.5n)
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50

* SELECT FROM A CML-LEVEL SOURCE
Vselp selp_src vcc pwl(0 0 1.2n 0 1.225n -0.3)
Vseln seln_src vcc pwl(0 -0.3 1.2n -0.3 1.225n 0)
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100

* CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on 0 {vdd}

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

* CLKOUT LOADS: DETECTOR, DIVIDERS, DRIVER INTO THE CLOCK LOAD
* One pair at 0.5 mA stands in for the detector's dummy MUX and both dividers. The light gates feel
* every load's input capacitance, and three 0.9 mA pairs ran the ring 12 % slower than the real
* loads did in the injection deck at tt_27C.
Xload clkout_p clkout_n vcc vss pair_load rload=600 rtail=3k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f
