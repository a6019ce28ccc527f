#----------------------------------------------------------------------
# tswitch_over_longest.yaml: tswitch with a gate past the last model bin
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  tg1_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  shunt_n: {device: nfet_01v8, width: 2.0, length: 100.005, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 4}
  tg2_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
