#----------------------------------------------------------------------
# tswitch_odd_grid.yaml: tswitch at widths that are odd multiples of the grid
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 0.845, length: 0.15, fingers: 3}
  tg1_p:   {device: pfet_01v8, width: 2.005, length: 0.155, fingers: 5}
  shunt_n: {device: nfet_01v8, width: 2.005, length: 0.15, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 0.845, length: 0.165, fingers: 1}
  tg2_n:   {device: nfet_01v8, width: 3.335, length: 0.175, fingers: 7}
  tg2_p:   {device: pfet_01v8, width: 1.115, length: 0.15, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
