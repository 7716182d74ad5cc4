.subckt delay in_p in_n out_p out_n itail vload vcc vdd vss
* itail carries the tail current as a voltage (1 V per mA), vload the swing per side

* SWITCHING NODE
* The node slews between -1 V and 1 V at the tail current and stops there, so the delay is
* exactly proportional to 1/itail and does not depend on the previous cycle. Bdc gives the node a
* conductance at the operating point only, because without it the ring's DC gain defeats the op.
Bsteer steer vss V='0.5*(1+tanh(v(in_p,in_n)/0.052))'
Bx vss x I='1e-3*(max(v(itail,vss),0)+1e-3)*(v(steer,vss)*tanh(max(1-v(x,vss),0)/0.05)
+ -(1-v(steer,vss))*tanh(max(1+v(x,vss),0)/0.05))'
Cx x vss 0.07737p
Bdc x vss I='1m*exp(-time/2p)*v(x,vss)'

* OUTPUTS
Bp op vss V='v(vcc,vss)-v(vload,vss)*0.5*(1-tanh(v(x,vss)/0.1))'
Bn on vss V='v(vcc,vss)-v(vload,vss)*0.5*(1+tanh(v(x,vss)/0.1))'
Rp op out_p 100
Rn on out_n 100
Cwp out_p vss 40f
Cwn out_n vss 40f

* SUPPLY
Btail vcc vss I='1e-3*max(v(itail,vss),0)'
.ends delay
