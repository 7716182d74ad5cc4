* rc: wrdata layout with plain, expression, long and branch names
V1 in 0 pulse(0 1 1n 0.1n 0.1n 1n 2n)
R1 in out 1k
C1 out 0 1p
X1 out 0 load
.subckt load a b
R1 a node_with_a_rather_long_name 2k
C1 node_with_a_rather_long_name b 0.5p
.ends
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3n
let diff = v(out) - v(in)
wrdata rc.txt v(out) v(out) - v(in) diff v(x1.node_with_a_rather_long_name) i(v1)
.endc
.end
