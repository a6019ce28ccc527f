* dipped.sp: amux4 stand-in whose x0 is pulled below in0 by a pulse at 0.5 us
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   1
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
Ipull  x0   vss  PWL(0 0 0.5u 0 0.51u 0.32 0.6u 0.32 0.61u 0)
Rdd    vdd  vss  1.8meg
.ends amux4
