.subckt pump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5
+ out iref vcc vdd vss

* BIAS
* iref sinks in a stacked diode, lv at the bottom for the mirrors and hv on top as the cascode gate.
* Every tail gate sits on nbias at all times and the tails are switched at their drains. Switched
* gates drew their charge from nbias, and the trim bleed was 14 % low for 100 ns after pump_on.
Xdiode_hv iref iref nbias vss sg13_hv_nmos w=8u l=0.5u ng=2
Xdiode_lv nbias nbias vss vss sg13_lv_nmos w=8u l=1u m=4 ; 25 uA a unit
Xbuf_on pump_en pump_on vdd vss sg13g2_buf_2
Xand_boost boost_en boost_on pump_on vdd vss sg13g2_and2_2

* GUARD GATE
* The guards on the dump and idle collectors take their gate 0.3 V under VCC, since an off collector
* creeps up to the gate less an hv threshold. At 0.45 V under VCC the DN2 idle side saturated hot.
Xguard_drop vcc guard vss rppd w=0.5u l=23u b=0 ; 0.3 V at 25 uA
Xguard_sink guard nbias vss vss sg13_lv_nmos w=8u l=1u ; 25 uA
Xguard_hold vcc guard cap_cmim w=12u l=12u

* UP SOURCE
Xfeed_hv pgate iref feed vss sg13_hv_nmos w=8u l=0.5u ng=2
Xfeed_sw feed pump_en feed_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
Xfeed_lv feed_tail nbias vss vss sg13_lv_nmos w=8u l=1u m=4
Xsource_ref pgate pgate vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3
Xsource s pgate vcc vcc sg13_hv_pmos w=60u l=0.5u ng=12 ; 400 uA

* UP SWITCHES
* lv PMOS for speed. s sits about 0.5 V under VCC and the gates swing from VCC - 0.4 V to VCC - 1.2 V,
* so in operation no terminal pair exceeds 1.45 V (gate to drain at out = 0.8 V, VCC = 2.625 V).
Xup_out out up_gate s s sg13_lv_pmos w=8u l=0.13u ng=4
Xup_dump dump dump_gate s s sg13_lv_pmos w=8u l=0.13u ng=4

* UP GATE DRIVER
Xfollow_up_p vcc up_p up_emit_p vss npn13G2 Nx=1
Xfollow_up_n vcc up_n up_emit_n vss npn13G2 Nx=1
Xshift_up_p up_emit_p up_base_p vss rppd w=1u l=1.05u b=0 ; 50 mV less shift than the n side stretches UP
Xshift_up_n up_emit_n up_base_n vss rppd w=1u l=1.7u b=0
Xsink_up_p up_base_p up_sink vss rppd w=1u l=18.8u b=0 ; 300 uA, sets the falling edge of the bases
Xsink_up_n up_base_n up_sink vss rppd w=1u l=18.8u b=0
Xsink_up_sw up_sink pump_on vss vss sg13_hv_nmos w=10u l=0.45u ng=2
Xdrive_p up_gate up_base_p drive_emit vss npn13G2 Nx=1
Xdrive_n dump_gate up_base_n drive_emit vss npn13G2 Nx=1
Xdrive_iso drive_emit drive_tail vss rppd w=2u l=1.2u b=0 ; hides the tail drain capacitance
Xdrive_sw drive_tail pump_en drive_sink vss sg13_lv_nmos w=32u l=0.13u ng=8
Xdrive_tail drive_sink nbias vss vss sg13_lv_nmos w=8u l=1u m=32 ; 800 uA
Xload_p top up_gate vss rppd w=1u l=3.6u b=0 ; 0.8 V gate swing
Xload_n top dump_gate vss rppd w=1u l=3.6u b=0
Xload_top vcc top vss rppd w=2u l=3.6u b=0 ; off level 0.4 V under VCC

* DN1 SWITCH
* The follower sinks stay on in standby, so the switch bases never rise over out and
* forward-bias a collector while the tails are off.
Xfollow_dn1_p vcc dn1_p dn1_emit_p vss npn13G2 Nx=1
Xfollow_dn1_n vcc dn1_n dn1_emit_n vss npn13G2 Nx=1
Xshift_dn1_p dn1_emit_p dn1_base_p vss rppd w=1u l=13.4u b=0 ; bases high near 1.25 V
Xshift_dn1_n dn1_emit_n dn1_base_n vss rppd w=1u l=13.4u b=0
Xspeed_dn1_p dn1_emit_p dn1_base_p cap_cmim w=10u l=10u
Xspeed_dn1_n dn1_emit_n dn1_base_n cap_cmim w=10u l=10u
Xsink_dn1_p dn1_base_p nbias vss vss sg13_lv_nmos w=8u l=1u m=4 ; 100 uA
Xsink_dn1_n dn1_base_n nbias vss vss sg13_lv_nmos w=8u l=1u m=4
* Two emitters lower VBE so that the tail sits higher and the out side stays under 1.4 V at
* VCTRL = 1.8 V cold. The dump side's collector is guarded, because dump rises while DN1 fires.
Xdn1_out out dn1_base_p dn1_tail vss npn13G2 Nx=2
Xdn1_dump dn1_guard dn1_base_n dn1_tail vss npn13G2 Nx=2
Xguard_dn1 dump guard dn1_guard vss sg13_hv_nmos w=40u l=0.45u ng=8
Xdn1_sw dn1_tail pump_en dn1_sink vss sg13_lv_nmos w=16u l=0.13u ng=4
Xdn1_tail dn1_sink nbias vss vss sg13_lv_nmos w=8u l=1u m=16 ; 400 uA

* DN2 SWITCH
* The idle side returns to vcc through a guard, so the dump follower never sources the 1.6 mA. Through
* a resistor the idle collector rose to VCC while DN2 fired, and the idle side saw 2.3 V at ff_m40C.
* The conducting side's base current drops across its shift resistor. With 7 kohm it took 73 mV of
* the 0.29 V swing at ss_125C, and the out side leaked about 6 uA into VCTRL all through boost.
* The shift now runs at 200 uA, and the out side takes 60 mV more of it to stay off when idle.
Xfollow_dn2_p vcc dn2_p dn2_emit_p vss npn13G2 Nx=1
Xfollow_dn2_n vcc dn2_n dn2_emit_n vss npn13G2 Nx=1
Xshift_dn2_p dn2_emit_p dn2_base_p vss rppd w=1u l=7.9u b=0 ; 410 mV
Xshift_dn2_n dn2_emit_n dn2_base_n vss rppd w=1u l=6.75u b=0 ; 350 mV
Xspeed_dn2_p dn2_emit_p dn2_base_p cap_cmim w=10u l=10u
Xspeed_dn2_n dn2_emit_n dn2_base_n cap_cmim w=10u l=10u
Xsink_dn2_p dn2_base_p nbias vss vss sg13_lv_nmos w=8u l=1u m=8 ; 200 uA
Xsink_dn2_n dn2_base_n nbias vss vss sg13_lv_nmos w=8u l=1u m=8
Xdn2_out out dn2_base_p dn2_tail vss npn13G2 Nx=4
Xdn2_idle dn2_drop dn2_base_n dn2_tail vss npn13G2 Nx=4
Xdn2_load vcc guard dn2_drop vss sg13_hv_nmos w=60u l=0.45u ng=12
Xdn2_sw dn2_tail boost_en dn2_sink vss sg13_lv_nmos w=64u l=0.13u ng=16
* The tail's gate hangs on nbias through 5 kohm. When boost_on fell, its switch pulled nbias down by
* 22 mV for about 2 ns, the follower sinks let the out-side bases rise by about 0.1 V, and their
* collector-base capacitance put 3 mV on VCTRL at ff_m40C. The 4 pF of gate now takes the kick alone.
Xdn2_tail dn2_sink dn2_bias vss vss sg13_lv_nmos w=8u l=1u m=64 ; 1.6 mA
Xdn2_isolate nbias dn2_bias vss rppd w=1u l=19.2u b=0 ; 5 kohm

* DUMP FOLLOWER
* Wide PMOS loads keep the pair drains near VCC - 0.8 V, so the input range reaches 1.8 V at VCC = 2.375 V.
Xamp_out amp out amp_tail vss sg13_lv_nmos w=8u l=1u
Xamp_dump mirror dump amp_tail vss sg13_lv_nmos w=8u l=1u
* The amplifier stays on in standby so dump keeps following out.
Xamp_res amp_tail vss vss rppd w=0.5u l=75u b=0 ; 10 to 35 uA over the range
Xmirror_ref mirror mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4
Xmirror amp mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4
Xdrive_dump dump amp vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8
Xsink_dump_hv dump iref sink_dump vss sg13_hv_nmos w=4u l=0.5u
Xsink_dump_sw sink_dump pump_en sink_dump_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
Xsink_dump_lv sink_dump_tail nbias vss vss sg13_lv_nmos w=8u l=1u m=4 ; 100 uA
Xcomp amp dump cap_cmim w=7u l=7u
Xhold dump vss cap_cmim w=12u l=12u

* TRIM BLEED
* The unit sinks take their gate from a diode of the same long devices, so the 125 nA step
* does not depend on the threshold shift between short and long channels.
* The bleed spans +-4 uA (+-25 ps), not +-2 uA, because with CLKOUT shaped as the ring's own the
* trim sweep needed about 42 codes of the old 62.5 nA at tt_27C and ff_m40C.
* The DAC's reference runs from nbias, which is never switched, so the bleed is right as soon as
* pump_on rises. Its feed takes nbias through a 50 ns filter, because the tail switches still lift
* nbias by about 45 mV for 10 ns (tt_27C, boost_on set). Minimum-width units keep the gate line
* near 1.4 pF, so it settles in a few hundred ns on its 4 uA (0.5 x 25 um units gave 15 pF and 3 us).
* The filter resistor is rppd, because with rhigh the trim sweep's second pseudo-transient start
* went to NaN.
Xtrim_filter nbias trim_bias vss rppd w=0.5u l=200u b=0 ; 100 kohm
Xtrim_hold trim_bias vss cap_cmim w=18u l=18u ; 0.5 pF
Xtrim_feed_lv trim_feed trim_bias vss vss sg13_lv_nmos w=8u l=1u ; 25 uA
Xtrim_feed_hv trim_pref iref trim_feed vss sg13_hv_nmos w=4u l=0.5u
Xtrim_pref trim_pref trim_pref vcc vcc sg13_hv_pmos w=25u l=2u ng=5
Xtrim_pout trim_gate trim_pref vcc vcc sg13_hv_pmos w=4u l=2u ; 4 uA
Xtrim_diode trim_gate trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=32
Xtrim_unit0 trim_d0 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=1
Xtrim_unit1 trim_d1 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=2
Xtrim_unit2 trim_d2 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=4
Xtrim_unit3 trim_d3 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=8
Xtrim_unit4 trim_d4 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=16
Xtrim_unit5 trim_d5 trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=32
Xtrim_sw0 trim_sum trim0 trim_d0 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sw1 trim_sum trim1 trim_d1 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sw2 trim_sum trim2 trim_d2 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sw3 trim_sum trim3 trim_d3 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sw4 trim_sum trim4 trim_d4 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sw5 trim_sum trim5 trim_d5 vss sg13_hv_nmos w=1u l=0.45u
Xtrim_ref trim_sum trim_sum vcc vcc sg13_hv_pmos w=16u l=4u ng=2
Xtrim_source out trim_sum vcc vcc sg13_hv_pmos w=16u l=4u ng=2
Xtrim_sink_hv out iref trim_sink vss sg13_hv_nmos w=1u l=0.45u
Xtrim_sink_lv trim_sink trim_gate vss vss sg13_lv_nmos w=0.15u l=7.5u m=32 ; 4 uA, balances code 32

* WIRE LOADS
Cwout out vss 10f ; pump output route to the filter
Cwdump dump vss 5f ; dump route

.ends pump
