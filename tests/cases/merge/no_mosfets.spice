* no_mosfets.spice: resistors only
.subckt pair A B VSS
Xr0 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8
.ends pair
