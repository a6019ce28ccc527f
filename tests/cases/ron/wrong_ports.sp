* wrong_ports.sp: channel stand-in with a port missing, which must fail
.subckt channel in m out t1 t1b sh shb t2 t2b vdd
R1 in out 1000
.ends channel
