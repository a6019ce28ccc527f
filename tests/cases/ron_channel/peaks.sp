* peaks.sp: channel_switched stand-in with peaks at 0.3 and 0.7 VDD
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Blevel  level  0      V = V(IN) / V(VDD)
Bgates  X      OUT    I = V(X, OUT) / (400
+ + 1000 * exp(-((V(level) - 0.3) / 0.02) * ((V(level) - 0.3) / 0.02))
+ + 1200 * exp(-((V(level) - 0.7) / 0.02) * ((V(level) - 0.7) / 0.02)))
.ends channel_switched
