* uncoupled.sp: amux4 stand-in with 2 kohm channels and nothing else on OUT
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
B0     in0  out  I = V(in0, out) / (2000) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B1     in1  out  I = V(in1, out) / (2000) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
B2     in2  out  I = V(in2, out) / (2000) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
B3     in3  out  I = V(in3, out) / (2000) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
* gate lines at their rails for the selected address
Bt1_0   t1_0   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt1b_0  t1b_0  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bt2_0   t2_0   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt2b_0  t2b_0  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bsh_0   sh_0   0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bshb_0  shb_0  0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt1_1   t1_1   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt1b_1  t1b_1  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bt2_1   t2_1   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt2b_1  t2b_1  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bsh_1   sh_1   0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0))
Bshb_1  shb_1  0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) < 0.9 ? 1 : 0)
Bt1_2   t1_2   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Bt1b_2  t1b_2  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bt2_2   t2_2   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Bt2b_2  t2b_2  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bsh_2   sh_2   0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bshb_2  shb_2  0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) < 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Bt1_3   t1_3   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Bt1b_3  t1b_3  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bt2_3   t2_3   0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
Bt2b_3  t2b_3  0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bsh_3   sh_3   0  V = V(vdd) * (1 - (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0))
Bshb_3  shb_3  0  V = V(vdd) * (V(en) > 0.9 ? 1 : 0) * (V(s0) > 0.9 ? 1 : 0) * (V(s1) > 0.9 ? 1 : 0)
.ends amux4
