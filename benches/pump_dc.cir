* PUMP AND FILTER ON A HELD VCTRL
* The detector's outputs rest at their idle CML levels, so no pulse reaches the pump. VCTRL is held at
* the lock voltage by Vhold, whose current is the DC into VCTRL until tstep. VCTRL then steps by
* vstep, and the charge that follows gives the filter. The runner alters codes and controls between
* runs.

* DETECTOR OUTPUTS AT REST, 0.3 V SWING BEHIND 100 OHM
Vup_p up_p_src vcc -0.3
Vup_n up_n_src vcc 0
Vdn1_p dn1_p_src vcc -0.3
Vdn1_n dn1_n_src vcc 0
Vdn2_p dn2_p_src vcc -0.3
Vdn2_n dn2_n_src vcc 0
Rup_p up_p_src up_p 100
Rup_n up_n_src up_n 100
Rdn1_p dn1_p_src dn1_p 100
Rdn1_n dn1_n_src dn1_n 100
Rdn2_p dn2_p_src dn2_p 100
Rdn2_n dn2_n_src dn2_n 100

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
Xfilter pump_out vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb
+ vmid vfast vcc vdd vss filter
Vhold vctrl 0 pwl(0 {vlock} {tstep} {vlock} {tstep+2p} {vlock+vstep})
