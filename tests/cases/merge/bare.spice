* bare.spice: an instance line with its name alone
.subckt pair A B G VDD VSS
Xn_f0
.ends pair
