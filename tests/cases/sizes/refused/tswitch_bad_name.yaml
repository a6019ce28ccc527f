#----------------------------------------------------------------------
# tswitch_bad_name.yaml: tswitch with a name that cannot name a cell
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8
name:   2nd_tswitch

devices:
  tg1_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  tg1_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  shunt_n: {device: nfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 4}
  tg2_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
