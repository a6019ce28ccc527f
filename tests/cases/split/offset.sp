* offset.sp: amux4 stand-in whose resistor node sits 1 V off its input
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
R0 in0 xb 300
Voff xb x0 1
B1 x0 m0 I = V(x0, m0) / 100
B2 m0 out I = V(m0, out) / (1000 + 1000 * V(m0))
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
