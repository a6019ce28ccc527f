* to_vss.sp: channel_switched stand-in with 10 Gohm from OUT to VSS
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Rleak   OUT    VSS    10g
.ends channel_switched
