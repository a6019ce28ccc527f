* falling.sp: channel_switched stand-in whose resistance falls with IN
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Bgates  X      OUT    I = V(X, OUT) / (700 + 1000 * (V(VDD) - V(IN)))
.ends channel_switched
