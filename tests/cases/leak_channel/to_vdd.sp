* to_vdd.sp: channel_switched stand-in with 10 Gohm from OUT to VDD
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Rleak   OUT    VDD    10g
.ends channel_switched
