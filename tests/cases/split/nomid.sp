* nomid.sp: amux4 stand-in without the middle node m0
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
R0 in0 x0 300
B1 x0 mid I = V(x0, m0) / 100
B2 mid out I = V(m0, out) / (1000 + 1000 * V(m0))
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
