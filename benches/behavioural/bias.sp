.subckt bias iref_line iref_div2 iref_div34 iref_pdc iref_pump iref_drv iref_conv vmid vfast standby vcc vdd vss

* REFERENCE CURRENTS
Iline vcc iref_line 100u
Idiv2 vcc iref_div2 100u
Idiv34 vcc iref_div34 100u
Ipdc vcc iref_pdc 100u
Ipump vcc iref_pump 100u
Idrv vcc iref_drv 100u
Iconv vcc iref_conv 100u

* PRESET VOLTAGES
Bmid mid_src vss V=1.3
Bfast fast_src vss V=1.75
Rmid mid_src vmid 200
Rfast fast_src vfast 200

* CORE
Icore vcc vss 0.8m
.ends bias
