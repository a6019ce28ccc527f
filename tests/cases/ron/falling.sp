* falling.sp: channel stand-in whose resistance falls with the input
.subckt channel in m out t1 t1b sh shb t2 t2b vdd vss
Rm in m 1
Bpath m out I = V(m, out) / (1000 + 1000 * (1.8 - V(in)))
.ends channel
