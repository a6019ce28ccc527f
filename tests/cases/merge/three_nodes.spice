* three_nodes.spice: a MOSFET line that lost its body node
.subckt pair A B G VDD VSS
Xn_f0 A G B sky130_fd_pr__nfet_01v8 w=7 l=0.25
.ends pair
