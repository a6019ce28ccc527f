#----------------------------------------------------------------------
# amux4_odd_grid.yaml: amux4 at odd grid widths and a 1.41 um resistor
#----------------------------------------------------------------------

cell:   amux4
kit:    sky130
supply: 1.8

devices:
  clamp_n:  {device: diode_pw2nd_05v5, width: 10.005, length: 2.005, fingers: 2}
  clamp_p:  {device: diode_pd2nw_05v5, width: 10.005, length: 2.005, fingers: 3}
  series_r: {device: res_xhigh_po, width: 1.41, length: 0.805, fingers: 1}
  tg1_n:    {device: nfet_01v8, width: 2.005, length: 0.15, fingers: 6}
  tg1_p:    {device: pfet_01v8, width: 0.845, length: 0.155, fingers: 10}
  shunt_n:  {device: nfet_01v8, width: 2.005, length: 0.15, fingers: 3}
  shunt_p:  {device: pfet_01v8, width: 0.845, length: 0.15, fingers: 1}
  tg2_n:    {device: nfet_01v8, width: 7.0, length: 0.25, fingers: 2}
  tg2_p:    {device: pfet_01v8, width: 7.0, length: 0.5, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
