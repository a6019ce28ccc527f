* diode.sp: amux4 stand-in whose only leakage is a reverse diode on OUT
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
D1     vss  out  leaky
.model leaky D (IS=1e-13 tnom=27)
.ends amux4
