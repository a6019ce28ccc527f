* offset.sp: amux4 stand-in whose x0 always sits 1 V above in0
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Vx0    x0   in0  1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
B0     in0  out  I = V(in0, out) / (1000) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B1     in1  out  I = V(in1, out) / (1100) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B2     in2  out  I = V(in2, out) / (950) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
B3     in3  out  I = V(in3, out) / (1020) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
.ends amux4
