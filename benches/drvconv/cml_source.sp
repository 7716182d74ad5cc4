* Bench-only CML stage standing in for the ring's last delay cell
.subckt cml_source in_p in_n out_p out_n vcc vss
XQ1 out_n in_p tail vss npn13G2 Nx=1
XQ2 out_p in_n tail vss npn13G2 Nx=1
XR1 vcc out_n vss rppd w=2u l=1.3u b=0 ; about 190 ohm, 300 mV at 1.6 mA
XR2 vcc out_p vss rppd w=2u l=1.3u b=0
Itail tail vss 1.6m
Cw1 out_p vss 10f ; other loads on CLKOUT
Cw2 out_n vss 10f
.ends cml_source
