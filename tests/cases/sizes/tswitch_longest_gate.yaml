#----------------------------------------------------------------------
# tswitch_longest_gate.yaml: tswitch with gates long enough for one dummy a side
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 2.0, length: 4.0, fingers: 1}
  tg1_p:   {device: pfet_01v8, width: 2.0, length: 4.0, fingers: 2}
  shunt_n: {device: nfet_01v8, width: 1.0, length: 2.0, fingers: 1}
  shunt_p: {device: pfet_01v8, width: 1.0, length: 1.0, fingers: 1}
  tg2_n:   {device: nfet_01v8, width: 3.0, length: 1.8, fingers: 2}
  tg2_p:   {device: pfet_01v8, width: 3.0, length: 8.0, fingers: 1}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
