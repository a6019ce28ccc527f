* pulled.sp: amux4 stand-in whose x0 sinks 1 mA through 50 ohm from in0
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
Rx0    in0  x0   50
Rx1    in1  x1   1
Rx2    in2  x2   1
Rx3    in3  x3   1
Ipull  x0   vss  1m
Rdd    vdd  vss  1.8meg
.ends amux4
