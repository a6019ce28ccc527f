* leaky_kick.sp: channel_switched stand-in with 27.78 fF from T1 to OUT and 1 kohm from OUT to IN
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
Ckick   T1     OUT    27.78f
Rdrain  OUT    IN     1k
.ends channel_switched
