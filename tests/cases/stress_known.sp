* known peaks: collector ramps 0 to 1.5 V, base at 0.9 V, emitter at 0.2 V
.subckt npn13G2 c b e s params: Nx=1
Rce c e 1meg
Rbe b e 1meg
.ends npn13G2

Vc c 0 pwl(0 0 1n 1.5)
Vb b 0 0.9
Ve e 0 0.2
Xq c b e 0 npn13G2 Nx=1
.control
tran 10p 1n
quit
.endc
.end
