* multiplied.spice: a finger that already carries a multiplier
.subckt pair A B G VDD VSS
Xn_f0 A G B VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 m=2
.ends pair
