* RING HELD STATIC FOR .NOISE
* SEL high makes the MUX take CLKIN, so the ring opens and every gate follows the DC on CLKIN. A CLKIN
* of +0.3 V or -0.3 V puts each gate in one of its two states, and 0 V holds every gate balanced.

* REFERENCE AND SELECT
Vrefp refp_src vcc {-0.15+0.15*state}
Vrefn refn_src vcc {-0.15-0.15*state}
Vselp selp_src vcc 0
Vseln seln_src vcc -0.3

* CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on 0 {vdd}

* RING
Xline refp_src refn_src selp_src seln_src band0 band1 band2 band3 band4 vctrl line_on vcc vdd vss line_copy
