.subckt pump up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5 out iref
+ vcc vdd vss
* I_CP is four times the iref current, DN2 sinks 4 I_CP while boost_on

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* CONTROLS
Bon on 0 V='0.5*(1+tanh((v(pump_on,vss)-0.5*v(vdd,vss))/0.03))'
Bboost boost 0 V='0.5*(1+tanh((v(boost_on,vss)-0.5*v(vdd,vss))/0.03))'
Btrim trim 0 V='0.5*(1+tanh((v(trim0,vss)-0.5*v(vdd,vss))/0.03))
+ +2*0.5*(1+tanh((v(trim1,vss)-0.5*v(vdd,vss))/0.03))
+ +4*0.5*(1+tanh((v(trim2,vss)-0.5*v(vdd,vss))/0.03))
+ +8*0.5*(1+tanh((v(trim3,vss)-0.5*v(vdd,vss))/0.03))
+ +16*0.5*(1+tanh((v(trim4,vss)-0.5*v(vdd,vss))/0.03))
+ +32*0.5*(1+tanh((v(trim5,vss)-0.5*v(vdd,vss))/0.03))'

* SWITCHES
* The source and sink fade out within 0.3 V of the rails to give the output a compliance.
Bsource vss out I='4*i(Vref)*v(on)*0.5*(1+tanh(v(up_p,up_n)/0.052))*0.5*(1+tanh((v(vcc,vss)-0.3-v(out,vss))/0.05))'
Bsink out vss I='4*i(Vref)*v(on)*(0.5*(1+tanh(v(dn1_p,dn1_n)/0.052))+4*v(boost)*0.5*(1+tanh(v(dn2_p,dn2_n)/0.052)))
+ *0.5*(1+tanh((v(out,vss)-0.3)/0.05))'
Bbleed vss out I='62.5n*(v(trim)-32)*0.5*(1+tanh((v(vcc,vss)-0.3-v(out,vss))/0.05))*0.5*(1+tanh((v(out,vss)-0.3)/0.05))'

* SUPPLY
Bsupply vcc vss I='v(on)*(1.0m+1.6m*v(boost))'
.ends pump
