.subckt driver in_p in_n out_p out_n iref vcc vdd vss
* emitter-follower outputs one VBE below VCC behind 25 ohm

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* STAGE
Bx vss x I='0.5m*(tanh(v(in_p,in_n)/0.052)-v(x,vss))'
Cx x vss 10f

* FOLLOWERS
Bp op vss V='v(vcc,vss)-0.85-0.15*(1-tanh(v(x,vss)/0.1))'
Bn on vss V='v(vcc,vss)-0.85-0.15*(1+tanh(v(x,vss)/0.1))'
Rp op out_p 25
Rn on out_n 25

* SUPPLY
Isupply vcc vss 5m
.ends driver
