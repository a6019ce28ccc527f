* wrong_ports.sp: amux4 stand-in with a port missing, which must fail
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd
R1 in0 out 1000
.ends amux4
