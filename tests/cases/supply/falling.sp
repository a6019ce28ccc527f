* falling.sp: amux4 stand-in drawing most at EN low, address 0, inputs at 0
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
Bdd    vdd  vss  I = 1e-9 * (1000 - 400 * (V(en) > 0.9 ? 1 : 0) - 100 * (V(s0) > 0.9 ? 1 : 0) - 200 * (V(s1) > 0.9 ? 1 : 0) - 100 * V(in0) / V(vdd))
.ends amux4
