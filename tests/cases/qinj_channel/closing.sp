* closing.sp: channel_switched stand-in of 1 kohm from X to OUT while TG1 and TG2 are on
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Bgates  X      OUT    I = V(X, OUT) / 1k * (V(T1) > V(VDD) / 2 ? 1 : 0) * (V(T2) > V(VDD) / 2 ? 1 : 0)
.ends channel_switched
