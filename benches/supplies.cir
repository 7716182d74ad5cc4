* SUPPLIES THROUGH A SOURCE IMPEDANCE
* An ideal supply jumps to full value in the first step of the pseudo-transient, and nodes
* decoupled to VCC jump with it while the tails below still sit at 0 V. 0.1 ohm and 100 nF let the
* rails come up with the circuit, and 10 nF was not enough at ff_m40C.
Vvcc vcc_src 0 {vcc}
Rvcc vcc_src vcc 0.1
Cvcc vcc 0 100n
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.1
Cvdd vdd 0 100n
Vvss vss 0 0
