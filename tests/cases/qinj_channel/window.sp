* window.sp: channel_switched stand-in with a kick 900 ns behind BC
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300

* BC delayed through a lossless line used as an ideal delay
Tkick   BC     0      kick 0  z0=50 td=900n
Rkick   kick   0      50
Ckick   kick   OUT    27.78f
.ends channel_switched
