* unlabelled.sp: channel_switched stand-in without the resistor node X
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     inner  300
Rgates  inner  OUT    1000
.ends channel_switched
