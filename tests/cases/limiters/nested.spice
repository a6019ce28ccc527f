* nested.spice: two resistors at the top, one in a child, one MOSFET
.subckt child A B VSS
Xline A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
Xn A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends child

.subckt amux4 IN0 X0 OUT VSS
Xseries_r0 IN0 X0 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8
Xseries_r1 IN0
+ OUT VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8
Xlogic X0 OUT VSS child
.ends amux4
