* t2_kick.sp: channel_switched stand-in with 27.78 fF from T2 to OUT
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Ckick   T2     OUT    27.78f
.ends channel_switched
