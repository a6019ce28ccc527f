* diode.sp: channel_switched stand-in whose only leakage is a reverse diode on OUT
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300
D1      VSS    OUT    leaky
.model leaky D (IS=1e-13 tnom=27)
.ends channel_switched
