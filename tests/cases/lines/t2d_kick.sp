* t2d_kick.sp: channel_switched stand-in with 27.78 fF from T2D to OUT

* kit devices
* The MOS are switches that close at VDD/2. The resistor has 2000 ohm a
* square on an effective width of 0.35 - 0.056 um and the MIM 2 fF/um2.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
Sgate   d      s      g      s      closed_n
.model closed_n sw vt=0.9 vh=0 ron=10 roff=1e12
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
Sgate   d      s      s      g      closed_p
.model closed_p sw vt=0.9 vh=0 ron=10 roff=1e12
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b l=1
Rbody   r0     r1     {2000 * l / (0.35 - 0.056)}
.ends sky130_fd_pr__res_xhigh_po_0p35
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
Cplate  c0     c1     {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

* channel
.subckt channel_switched IN M OUT T1 T1B SH SHB T2 T2B BR BRB BC BCB T2D T2BD VDD VSS
Rseries IN     X      300
Rmid    X      M      1k
Ckick   T2D    OUT    27.78f
.ends channel_switched
