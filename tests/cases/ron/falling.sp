* falling.sp: tswitch stand-in whose resistance falls with the input
.subckt tswitch in m out t1 t1b sh shb t2 t2b vdd vss
Rm in m 1
Bpath m out I = V(m, out) / (1000 + 1000 * (1.8 - V(in)))
.ends tswitch
