* KICKED RING AND ITS QUIET COPY
* Both rings start from one CLKIN edge with SEL low after it, as in the line deck, and run free in one
* deck, so both take the same time steps. The kicks and the line probes come from the run folder.

* REFERENCE PULSE AND SELECT, SMOOTH EDGES
* A PWL corner under trap stopped a ring run with a timestep too small, so the edges are tanh steps.
Brefp refp_src vcc v = -0.3 + 0.15*(tanh((time-0.5n)/10p) - tanh((time-1.75n)/10p))
Brefn refn_src vcc v = -0.15*(tanh((time-0.5n)/10p) - tanh((time-1.75n)/10p))
Bselp selp_src vcc v = -0.15 + 0.15*tanh((1.2n-time)/10p)
Bseln seln_src vcc v = -0.15 - 0.15*tanh((1.2n-time)/10p)

* CONTROLS
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vvctrl vctrl 0 {vctrl}
Vline_on line_on 0 {vdd}

* RINGS
Xkicked refp_src refn_src selp_src seln_src band0 band1 band2 band3 band4 vctrl line_on vcc vdd vss line_copy
Xquiet refp_src refn_src selp_src seln_src band0 band1 band2 band3 band4 vctrl line_on vcc vdd vss line_copy
