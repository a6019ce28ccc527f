* to_input.sp: channel_switched stand-in with 10 Gohm from OUT to IN
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Rleak   OUT    IN     10g
.ends channel_switched
