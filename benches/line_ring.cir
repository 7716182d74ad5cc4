* RING, LINE BIAS AND BANDGAP WITH THE LINE SWEEP'S LOADS ON CLKOUT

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
