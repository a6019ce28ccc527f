* blocked.sp: channel_switched stand-in that never conducts
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Rgates  X      M      1000
.ends channel_switched
