* no_m.sp: en_open.sp without m3, which must fail
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0     in0    x0   1
Rx1     in1    x1   1
Rx2     in2    x2   1
Rx3     in3    x3   1

* channel middles, following x
Rm0     x0     m0   1k
Rm1     x1     m1   1k
Rm2     x2     m2   1k

* channel 0, closed while EN is high
Sch0    x0     out  en   vss  channel
.model channel sw vt=0.9 vh=0 ron=10 roff=1e15

* idle sequencer lines
Rsh_0   sh_0   0    1
Rshb_0  shb_0  0    1
Rt1_0   t1_0   0    1
Rt1b_0  t1b_0  0    1
Rt2b_0  t2b_0  0    1
Rsh_1   sh_1   0    1
Rshb_1  shb_1  0    1
Rt1_1   t1_1   0    1
Rt1b_1  t1b_1  0    1
Rt2_1   t2_1   0    1
Rt2b_1  t2b_1  0    1
Rsh_2   sh_2   0    1
Rshb_2  shb_2  0    1
Rt1_2   t1_2   0    1
Rt1b_2  t1b_2  0    1
Rt2_2   t2_2   0    1
Rt2b_2  t2b_2  0    1
Rsh_3   sh_3   0    1
Rshb_3  shb_3  0    1
Rt1_3   t1_3   0    1
Rt1b_3  t1b_3  0    1
Rt2_3   t2_3   0    1
Rt2b_3  t2b_3  0    1

* t2_0 50 ns after EN, through a lossless line used as an ideal delay
Tline   en     0    late 0  z0=50 td=50n
Rline   late   0    50
Bt2_0   t2_0   0    V = V(late)
Ckick   t2_0   out  27.78f
.ends amux4
