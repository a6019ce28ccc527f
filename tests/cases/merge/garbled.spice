* garbled.spice: a parameter without a value
.subckt pair A B G VDD VSS
Xn_f0 A G B VSS sky130_fd_pr__nfet_01v8 w= l=0.25
.ends pair
