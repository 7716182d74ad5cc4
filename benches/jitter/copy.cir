* ONE COPY OF THE LINE DECK
* The ring with its line bias and bandgap, and the line deck's loads on CLKOUT, behind the bench's own
* source resistors, so that two copies can share the ideal sources without coupling.
.subckt line_copy refp_src refn_src selp_src seln_src band0 band1 band2 band3 band4 vctrl line_on vcc vdd vss

* REFERENCE AND SELECT THROUGH THEIR SOURCE RESISTORS
Rrefp refp_src clkin_p 50
Rrefn refn_src clkin_n 50
Rselp selp_src sel_p 100
Rseln seln_src sel_n 100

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
Xload clkout_p clkout_n vcc vss pair_load rload=600 rtail=3k
Xdriver clkout_p clkout_n out_p out_n iref_drv vcc vdd vss driver
Cload_p out_p 0 200f
Cload_n out_n 0 200f

* DETECTOR'S DUMMY MUX ON THE TAIL AND LOAD LINES
* Both copies of the MUX and of D1's first gate hang on the ring's lines, whose noise they share. Their
* inputs sit at fixed CML levels, because the pair load above already stands in for them on CLKOUT.
* With the high inputs at VCC itself the kick deck's start failed at ff_m40C.
Vhigh dummy_high vcc -0.06
Vlow dummy_low vcc -0.3
Xmux_in dummy_high dummy_low dummy_low dummy_high dummy_low dummy_high mi_p mi_n itail vload vcc vdd vss mux
Xgate_in mi_p mi_n ckr_p ckr_n itail vload vcc vss gate
Xmux_out dummy_high dummy_low dummy_low dummy_high dummy_low dummy_high mo_p mo_n itail vload vcc vdd vss mux
Xgate_out mo_p mo_n cko_p cko_n itail vload vcc vss gate
.ends line_copy
