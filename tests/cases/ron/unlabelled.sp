* unlabelled.sp: amux4 stand-in without the resistor nodes x0 to x3
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
B0 in0 out I = V(in0, out) / (1000) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B1 in1 out I = V(in1, out) / (1500) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B2 in2 out I = V(in2, out) / (1990) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
B3 in3 out I = V(in3, out) / (1200) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
.ends amux4
