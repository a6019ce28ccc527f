* falling.sp: amux4 stand-in whose TG1 resistance falls with the input
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
R0 in0 x0 300
B1 x0 m0 I = V(x0, m0) / (1000 + 1000 * (1.8 - V(x0)))
B2 m0 out I = V(m0, out) / 200
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
