.subckt line_bias band0 band1 band2 band3 band4 vctrl iref line_on itail vload vcc vdd vss
* itail is the tail current of each ring element as a voltage (1 V per mA)

* REFERENCE SINK
Vref iref iref_sink 0
Rref iref_sink vss 7k

* BAND CODE
Bcode code vss V='0.5*(1+tanh((v(band0,vss)-0.5*v(vdd,vss))/0.03))
+ +2*0.5*(1+tanh((v(band1,vss)-0.5*v(vdd,vss))/0.03))
+ +4*0.5*(1+tanh((v(band2,vss)-0.5*v(vdd,vss))/0.03))
+ +8*0.5*(1+tanh((v(band3,vss)-0.5*v(vdd,vss))/0.03))
+ +16*0.5*(1+tanh((v(band4,vss)-0.5*v(vdd,vss))/0.03))'

* TAIL AND LOAD
Btail itail vss V='1.6*(24+v(code,vss))/40*(1+0.109*(min(max(v(vctrl,vss),0.5),2.1)-1.3))
+ *0.5*(1+tanh((v(line_on,vss)-0.5*v(vdd,vss))/0.03))*i(Vref)/100u'
Vload vload vss 0.3

* SUPPLY
Bsupply vcc vss I='0.8m*0.5*(1+tanh((v(line_on,vss)-0.5*v(vdd,vss))/0.03))'
.ends line_bias
