* ramps.sp: amux4 stand-in whose TG2 lines ramp linearly after EN moves
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
R0 in0 x0 300
R1 x0 out 1k
* T2 rises over 200 ns and falls over 100 ns, T2B the reverse, 50 ns after EN
Bt2  t2_0  0 V = V(vdd) * (time < 6.15u ? min(1, max(0, (time - 151n) / 200n)) : max(0, 1 - (time - 6.151u) / 100n))
Bt2b t2b_0 0 V = V(vdd) * (time < 6.15u ? 1 - min(1, max(0, (time - 151n) / 100n)) : min(1, (time - 6.151u) / 200n))
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
