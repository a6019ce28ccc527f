* sinking.sp: amux4 stand-in feeding 1 uA into VDD
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
Idd    vss  vdd  1u
.ends amux4
