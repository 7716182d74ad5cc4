* two npn one level down and one two levels down, a port renamed on the way
.subckt npn13G2 c b e s params: Nx=1
Rce c e 1meg
Rbe b e 1meg
.ends npn13G2

.subckt pair in out tail vss
Xq1 out in tail vss npn13G2 Nx=2 ; level one
Rload vcc_local out 1k
.ends pair

.subckt stage a y vcc vss
Xpair a y
+ mid vss pair
Xq2 mid vcc 0 vss npn13G2 Nx=1
.ends stage

Vcc vcc 0 pwl(0 0 1n 1.5)
Vin in 0 0.9
Vem emit 0 0.2
Xtop in out vcc 0 stage
Xbare vcc in emit 0 npn13G2
.control
tran 10p 1n
.endc
.end
