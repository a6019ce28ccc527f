* offset.sp: channel_switched stand-in whose X always sits 1 V above IN
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Vx      X      IN     1
Ckick   T2     OUT    27.78f
.ends channel_switched
