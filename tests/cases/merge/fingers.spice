* fingers.spice: three fingers of one switch, a second device and a resistor
.subckt pair A B G VDD VSS
Xn_f0 A G B VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xn_f1 B G A VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xn_f2 A G B VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25
+ ad=0.98 as=0.98 pd=7.28 ps=7.28
Xn_e0 A G B VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=1.995 as=0.98 pd=14.57 ps=7.28
Xn_e1 B G A VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=0.98 as=1.995 pd=7.28 ps=14.57
Xp_f0 A VSS B VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xp_f1 A VSS B VDD sky130_fd_pr__pfet_01v8 w=7.35 l=0.15 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xp_f2 A G B VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xr0 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8
Xr1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8
.ends pair
.subckt top IN OUT G VDD VSS
Xleft IN OUT G VDD VSS pair
Xright IN OUT G VDD VSS pair
.ends top
