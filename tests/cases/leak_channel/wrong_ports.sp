* wrong_ports.sp: channel_switched stand-in with a port missing, which must fail
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD
Rseries IN     X      300
Rleak   OUT    VDD    10g
.ends channel_switched
