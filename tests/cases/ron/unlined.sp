* unlined.sp: amux4 stand-in without the gate lines t1_0 to shb_3
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
B0 in0 out I = V(in0, out) / (1000) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B1 in1 out I = V(in1, out) / (1500) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B2 in2 out I = V(in2, out) / (1990) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
B3 in3 out I = V(in3, out) / (1200) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Rx0 in0 x0 1
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
