* onespace: wrdata header with wr_onespace
V1 in 0 pulse(0 1 0.2n 0.1n 0.1n 1n 2n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
set wr_onespace
tran 0.2n 1n
wrdata onespace.txt v(out) v(in)
.endc
.end
