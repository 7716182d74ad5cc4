* Bench-only stand-in for one bias output: an hv PMOS mirror that sources 100 uA from VCC
.subckt iref_source out vcc vss
Iset gate vss 100u
XP1 gate gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2
XP2 out gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2
.ends iref_source
