.subckt bias iref_line iref_div2 iref_div34 iref_pdc iref_pump iref_drv iref_conv vmid vfast standby vcc vdd vss

* BANDGAP AND V-TO-I
* Brokaw pair at 20 uA a side. Its bases (vbg) also carry rref, so the current
* that xmo delivers is vbg/rref, and gate line c1 copies it to every output.
Xq1 k1 vbg e1 vss npn13G2 Nx=8
Xq2 k2 vbg em vss npn13G2 Nx=1
Xrc1 c1 k1 vss rppd w=1u l=19u b=0       ; 0.1 V off each vce, for the cold high-supply case
Xrc2 c2 k2 vss rppd w=1u l=19u b=0
Xr1 e1 em vss rppd w=1u l=10u b=0        ; 54 mV at 20 uA
Xr2 em vss vss rppd w=1u l=32u b=0       ; ptat share, flat vbg/rref over temperature
Xmp1 c1 c2 vcc vcc sg13_hv_pmos w=40u l=2u ng=4   ; low vov, collectors sit well above vbg
Xmp2 c2 c2 vcc vcc sg13_hv_pmos w=40u l=2u ng=4
* Without xcl the loop has a second stable state at 125 C, with vbg near 1.9 V
* and both npn saturated. xcl conducts only when vbg rises a threshold above c2,
* and then lifts c1 to turn xmo off.
Xcl c1 c2 vbg vbg sg13_hv_pmos w=4u l=1u ng=1
Xmo vbg c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8   ; 100 uA unit, long for output resistance
Xrref vbg vss vss rppd w=1u l=42.4u b=0   ; 100 uA at tt
Xcc vcc c1 cap_cmim w=20u l=20u          ; dominant pole, tied to vcc so supply steps hold vsg

* START-UP
* xsn copies the output current into xsd, and xsu1 pulls su down once that copy passes the xsu2
* pull-up (about a fifth of the target at tt), so xsu3 pulls c1 hard only at the start. At -40 C
* and 2.375 V (slow corner) that release came with vbg at 0.55 V and the npn still off, and c1
* then floated. The slow path therefore copies Q2's collector current from c2 and keeps a weak
* pull on c1 until the npn core itself conducts. Holding the hard pull until then overshot the
* output to about 4 times its value, and the whole IP's start failed at ff_m40C. Sensing vbg is
* unsafe, because the drain-well diode of xcl charges vbg while c1 sits near vcc.
Xsn sn c1 vcc vcc sg13_hv_pmos w=8u l=2u ng=1     ; 10 uA copy of the output
Xsd sn sn vss vss sg13_hv_nmos w=1u l=1u ng=1
Xsu1 su sn vss vss sg13_hv_nmos w=4u l=1u ng=1
Xsu2 su vss vcc vcc sg13_hv_pmos w=1u l=6u ng=1   ; 5 to 11 uA over the corners, fast su
Xsu3 c1 su vss vss sg13_hv_nmos w=2u l=0.5u ng=1  ; slews c1 in a few ns
Xsc sc c2 vcc vcc sg13_hv_pmos w=16u l=2u ng=2    ; 8 uA copy of Q2
Xscd sc sc vss vss sg13_hv_nmos w=1u l=1u ng=1
Xsw1 sw sc vss vss sg13_hv_nmos w=4u l=1u ng=1
Xsw2 sw vss vcc vcc sg13_hv_pmos w=1u l=6u ng=1   ; releases at about a third of the core current
Xsw3 c1 sw vss vss sg13_hv_nmos w=0.5u l=2u ng=1  ; weak, walks c1 down in tens of ns

* OUTPUT MIRRORS
Xline iref_line c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xdiv2 iref_div2 c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xdiv34 iref_div34 c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xpdc iref_pdc c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xpump iref_pump c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xdrv iref_drv c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8
Xconv iref_conv c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8

* PRESET REFERENCES
* vfast sits at 1.85 V, past the fine range's end. At 1.75 V it fell to 1.716 V at ff_m40C, under the
* 1.724 V at which the two-gate ring locked in band 5 there, so the loop closed from the slow side.
Xstr tfast c1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8   ; 100 uA copy, taps at 1.85 V and 1.3 V
Xra tfast tmid vss rppd w=1u l=21.5u b=0
Xrb tmid vss vss rppd w=1u l=50.4u b=0

* TAIL BIAS
Xnb nb c1 vcc vcc sg13_hv_pmos w=40u l=2u ng=4   ; 50 uA
Xnd nb nb vss vss sg13_hv_nmos w=10u l=2u ng=2

* STANDBY SHUNTS
* In standby the detector's and the driver's references and the preset buffers' tail line are
* shorted to ground, which turns off every tail mirrored from them. The mirrors keep running, so
* the core and c1 see no step.
Xspdc iref_pdc standby vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ; under 0.1 V at 100 uA, slow cold
Xsdrv iref_drv standby vss vss sg13_hv_nmos w=20u l=0.45u ng=2
Xsnb nb standby vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* FAST BUFFER
* Unity-gain OTA. An nmos input pair keeps 1.85 V inside the common-mode range.
Xft ft nb vss vss sg13_hv_nmos w=40u l=2u ng=4   ; 200 uA tail, slews 0.6 pF in a few ns
Xfi1 fd tfast ft vss sg13_hv_nmos w=40u l=1u ng=2
Xfi2 vfast vfast ft vss sg13_hv_nmos w=40u l=1u ng=2
Xfl1 fd fd vcc vcc sg13_hv_pmos w=40u l=1u ng=2
Xfl2 vfast fd vcc vcc sg13_hv_pmos w=40u l=1u ng=2
Xfc vfast vss cap_cmim w=12u l=12u   ; 0.2 pF output pole

* MID BUFFER
Xmt mt nb vss vss sg13_hv_nmos w=40u l=2u ng=4   ; as the fast buffer
Xmi1 md tmid mt vss sg13_hv_nmos w=40u l=1u ng=2
Xmi2 vmid vmid mt vss sg13_hv_nmos w=40u l=1u ng=2
Xml1 md md vcc vcc sg13_hv_pmos w=40u l=1u ng=2
Xml2 vmid md vcc vcc sg13_hv_pmos w=40u l=1u ng=2
Xmc vmid vss cap_cmim w=12u l=12u
.ends bias
