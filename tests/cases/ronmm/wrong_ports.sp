* wrong_ports.sp: amux4 stand-in with a port missing, which must fail
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
R0     in0  out  1000
.ends amux4
