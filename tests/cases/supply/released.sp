* released.sp: amux4 stand-in drawing VDD current into x0 behind 50 ohm
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   50
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
Rdd    vdd  x0   1.8k
.ends amux4
