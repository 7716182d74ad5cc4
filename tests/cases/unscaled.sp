* unscaled: wrdata without wr_singlescale repeats the scale
V1 in 0 pulse(0 1 1n 0.1n 0.1n 1n 2n)
R1 in out 1k
C1 out 0 1p
.control
set wr_vecnames
tran 0.5n 2n
wrdata unscaled.txt v(out) v(in)
.endc
.end
