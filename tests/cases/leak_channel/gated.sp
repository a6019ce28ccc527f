* gated.sp: channel_switched stand-in of 10 Gohm from X to OUT when open, 1 kohm otherwise
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB VDD VSS
Rseries IN     X      300

* every line in its open state
Bopen   open   0 V = (V(SH) > V(VDD) / 2 ? 1 : 0) * (V(SHB) < V(VDD) / 2 ? 1 : 0)
+ * (V(T1) < V(VDD) / 2 ? 1 : 0) * (V(T1B) > V(VDD) / 2 ? 1 : 0)
+ * (V(T2) < V(VDD) / 2 ? 1 : 0) * (V(T2B) > V(VDD) / 2 ? 1 : 0)
+ * (V(BR) > V(VDD) / 2 ? 1 : 0) * (V(BRB) < V(VDD) / 2 ? 1 : 0)
+ * (V(BC) < V(VDD) / 2 ? 1 : 0) * (V(BCB) > V(VDD) / 2 ? 1 : 0)
Bpath   X      OUT    I = V(X, OUT) * (V(open) / 10g + (1 - V(open)) / 1k)
.ends channel_switched
