* Bench-only ring in lock. The select reaches the output half a period late, as in the real ring.
* With sel high the output is clkin inverted and delayed half a period. With sel low it runs
* free, its rising edges on clkin's, as after an injection in lock. An RC delay stands in for the
* ring's half period. The slaved edges sit 0.2 ps off the free-running ones, because breakpoints
* that coincide to rounding stall the time step.
.subckt ring_model clkin_p clkin_n sel_p sel_n clkout_p clkout_n vcc
+ params: tclk=312.5p tref=2.5n t0=1n tedge=25p
Vfree free 0 pulse(-1 1 {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vslave slave 0 pulse(1 -1 {t0+tclk/2-tedge/2+0.2p} {tedge} {tedge} {tref/2-tedge} {tref})
Venable enable 0 pwl(0 0 100p 0 200p 1)
Bsel pick 0 V = {tanh((v(sel_p)-v(sel_n))/0.05)}
Rdelay pick late 1k
Cdelay late 0 {tclk/2/0.693/1k}
Bout out 0 V = {v(enable)*((0.5+0.5*tanh(v(late)/0.05))*v(slave) + (0.5-0.5*tanh(v(late)/0.05))*v(free)) - 1 + v(enable)}
Bp op 0 V = {v(vcc)*(0.94+0.06*v(out))}
Bn on 0 V = {v(vcc)*(0.94-0.06*v(out))}
Rop op clkout_p 50
Ron on clkout_n 50
.ends ring_model
