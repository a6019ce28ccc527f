* nowell.sp: amux4 stand-in without the well bq2_0
.subckt amux4 in0 in1 in2 in3 out s0 s1 en vdd vss
R0 in0 x0 300
R1 x0 m0 100
R2 m0 out 1k
* each well sits on its rail while EN is low and then closes on its node
Sbn1r bn1_0 vss vdd en rail
Sbn1 sn1 x0 en vss node
Rbn1 bn1_0 sn1 1meg
Cbn1 bn1_0 0 1p
Sbp1r bp1_0 vdd vdd en rail
Sbp1 sp1 x0 en vss node
Rbp1 bp1_0 sp1 0.5meg
Cbp1 bp1_0 0 1p
Sbn2r bn2_0 vss vdd en rail
Sbn2 sn2 m0 en vss node
Rbn2 bn2_0 sn2 0.5meg
Cbn2 bn2_0 0 1p
Sbp2r bq2_0 vdd vdd en rail
Sbp2 sp2 m0 en vss node
Rbp2 bq2_0 sp2 0.5meg
Cbp2 bq2_0 0 1p
.model rail sw vt=0.9 vh=0 ron=1 roff=1e15
.model node sw vt=0.9 vh=0 ron=1 roff=1e15
Rx1 in1 x1 1
Rx2 in2 x2 1
Rx3 in3 x3 1
.ends amux4
