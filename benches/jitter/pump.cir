* PUMP AND FILTER HELD STATIC FOR .NOISE
* UP and DN1 are both steered into VCTRL (state 1, as while they overlap in lock) or both into the dump
* (state 0). DN2 is idle and TRIM sits at mid code. The pump drives an ideal source at the lock value
* of VCTRL, so its output noise is read as a short-circuit current. The filter sits apart with its
* input open, as behind the pump's high output impedance.

* DETECTOR OUTPUTS, CML LEVELS THROUGH 100 OHM
Vupp upp_src vcc {-0.3+0.3*state}
Vupn upn_src vcc {-0.3*state}
Vdn1p dn1p_src vcc {-0.3+0.3*state}
Vdn1n dn1n_src vcc {-0.3*state}
Vdn2p dn2p_src vcc -0.3
Vdn2n dn2n_src vcc 0
Rupp upp_src up_p 100
Rupn upn_src up_n 100
Rdn1p dn1p_src dn1_p 100
Rdn1n dn1n_src dn1_n 100
Rdn2p dn2p_src dn2_p 100
Rdn2n dn2n_src dn2_n 100

* CODES AND CONTROLS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vswap swap 0 0
Vn8 n8 0 {vdd}
Vpump_on pump_on 0 {vdd}
Vboost_on boost_on 0 0
Visolate isolate 0 0
Vpreset_mid preset_mid 0 0
Vpreset_fast preset_fast 0 0

* BLOCKS
Xbias spare_line spare_div2 spare_div34 spare_pdc iref_pump spare_drv spare_conv vmid vfast 0 vcc vdd vss bias
Xspare1 spare_line spare_line vss vss npn13G2 Nx=1
Xspare2 spare_div2 spare_div2 vss vss npn13G2 Nx=1
Xspare3 spare_div34 spare_div34 vss vss npn13G2 Nx=1
Xspare4 spare_pdc spare_pdc vss vss npn13G2 Nx=1
Xspare5 spare_drv spare_drv vss vss npn13G2 Nx=1
Xspare6 spare_conv spare_conv vss vss npn13G2 Nx=1
Xlevel swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb
+ preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss level
Xpump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ pump_out iref_pump vcc vdd vss pump
Xfilter filter_in vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter

* PUMP OUTPUT HELD AT THE LOCK VALUE OF VCTRL, ITS CURRENT READ AS A VOLTAGE
Vlock lock 0 {vctrl}
Vhold pump_out lock 0
Hmeter meter 0 Vhold 1

* FILTER ON ITS OWN, HELD THROUGH A NOISELESS 1 TOHM
Rhold vctrl lock 1e12 noisy=0
