* selects.sp: amux4 stand-in, 27.78 fF from t2_1 after S0 and 13.89 fF from t2_2 after S1
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0     in0    x0   1
Rx1     in1    x1   1
Rx2     in2    x2   1
Rx3     in3    x3   1

* channel middles, following x, and m0 following OUT to show a kick's sign
Bm0     m0     0    V = V(out)
Rm1     x1     m1   1k
Rm2     x2     m2   1k
Rm3     x3     m3   1k

* idle sequencer lines
Rsh_0   sh_0   0    1
Rshb_0  shb_0  0    1
Rt1_0   t1_0   0    1
Rt1b_0  t1b_0  0    1
Rt2_0   t2_0   0    1
Rt2b_0  t2b_0  0    1
Rsh_1   sh_1   0    1
Rshb_1  shb_1  0    1
Rt1_1   t1_1   0    1
Rt1b_1  t1b_1  0    1
Rt2b_1  t2b_1  0    1
Rsh_2   sh_2   0    1
Rshb_2  shb_2  0    1
Rt1_2   t1_2   0    1
Rt1b_2  t1b_2  0    1
Rt2b_2  t2b_2  0    1
Rsh_3   sh_3   0    1
Rshb_3  shb_3  0    1
Rt1_3   t1_3   0    1
Rt1b_3  t1b_3  0    1
Rt2_3   t2_3   0    1
Rt2b_3  t2b_3  0    1

* t2_1 and t2_2 50 ns after S0 and S1, through lossless lines used as ideal delays
Tzero   s0     0    zero 0  z0=50 td=50n
Rzero   zero   0    50
Tone    s1     0    one  0  z0=50 td=50n
Rone    one    0    50
Bt2_1   t2_1   0    V = V(zero)
Bt2_2   t2_2   0    V = V(one)
Czero   t2_1   out  27.78f
Cone    t2_2   out  13.89f

* 1 uA from VDD for S0 high, 2 uA for S1 and 4 uA for EN, read at the end
Bstate  vdd    vss  I = (1u * V(s0) + 2u * V(s1) + 4u * V(en)) / V(vdd)
.ends amux4
