* flat.sp: channel stand-in of two fixed resistors, 1990 ohm in all
.subckt channel in m out t1 t1b sh shb t2 t2b vdd vss
R1 in m 1000
R2 m out 990
.ends channel
