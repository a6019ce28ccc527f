* missing_line.sp: amux4 stand-in without BC_1, which must fail
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
* channel 0 passes IN0 while T1 and T2 are both high
Rx0      in0    x0     1
Rx1      in1    x1     1
Rx2      in2    x2     1
Rx3      in3    x3     1
Bpass0   x0     out    I = (V(x0) - V(out)) / 1k * (V(t1_0) > 0.5 * V(vdd) && V(t2_0) > 0.5 * V(vdd) ? 1 : 0)
Rout     out    0      1T

* channel 0 closes from 12 us with EN high, one stage a microsecond
Bshb_0   shb_0  0 V = V(vdd) * (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 12u) / 1u))
Bsh_0    sh_0   0 V = V(vdd) * (1 - (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 12u) / 1u)))
Bt1_0    t1_0   0 V = V(vdd) * (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 13u) / 1u))
Bt1b_0   t1b_0  0 V = V(vdd) * (1 - (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 13u) / 1u)))
Bt2_0    t2_0   0 V = V(vdd) * (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 14u) / 1u))
Bt2b_0   t2b_0  0 V = V(vdd) * (1 - (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 14u) / 1u)))
Bbrb_0   brb_0  0 V = V(vdd) * (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 15u) / 1u))
Bbr_0    br_0   0 V = V(vdd) * (1 - (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 15u) / 1u)))
Bbc_0    bc_0   0 V = V(vdd) * (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 16u) / 1u))
Bbcb_0   bcb_0  0 V = V(vdd) * (1 - (V(en) > 0.5 * V(vdd) ? 1 : 0) * min(1, max(0, (time - 16u) / 1u)))

* idle channels
Bsh_1    sh_1   0 V = V(vdd)
Rshb_1   shb_1  0 1
Rt1_1    t1_1   0 1
Bt1b_1   t1b_1  0 V = V(vdd)
Rt2_1    t2_1   0 1
Bt2b_1   t2b_1  0 V = V(vdd)
Rbrb_1   brb_1  0 1
Bbr_1    br_1   0 V = V(vdd)
Bbcb_1   bcb_1  0 V = V(vdd)
Bsh_2    sh_2   0 V = V(vdd)
Rshb_2   shb_2  0 1
Rt1_2    t1_2   0 1
Bt1b_2   t1b_2  0 V = V(vdd)
Rt2_2    t2_2   0 1
Bt2b_2   t2b_2  0 V = V(vdd)
Rbrb_2   brb_2  0 1
Bbr_2    br_2   0 V = V(vdd)
Rbc_2    bc_2   0 1
Bbcb_2   bcb_2  0 V = V(vdd)
Bsh_3    sh_3   0 V = V(vdd)
Rshb_3   shb_3  0 1
Rt1_3    t1_3   0 1
Bt1b_3   t1b_3  0 V = V(vdd)
Rt2_3    t2_3   0 1
Bt2b_3   t2b_3  0 V = V(vdd)
Rbrb_3   brb_3  0 1
Bbr_3    br_3   0 V = V(vdd)
Rbc_3    bc_3   0 1
Bbcb_3   bcb_3  0 V = V(vdd)

.ends amux4
