.subckt leaf a vcc vss params: r=1k
R1 vcc a {r}
R2 a vss {r}
.ends leaf

.subckt logic a vdd vss
R1 vdd a 4k
R2 a vss 4k
.ends logic

.subckt ring a vcc vdd
+ vss
X1 a vcc vss leaf r=2k
X2 b vdd vss logic
.ends ring

.subckt top out vcc vdd vss
Xring out vcc vdd vss ring
Xleaf n1 vcc vss leaf
Xboth n2 vcc vss leaf
Xboth_logic n3 vdd vss logic
.ends top
