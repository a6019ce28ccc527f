#----------------------------------------------------------------------
# tswitch_long.yaml: tswitch with long channels in 7 um fingers
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 7.0, length: 0.25, fingers: 4}
  tg1_p:   {device: pfet_01v8, width: 7.0, length: 0.25, fingers: 5}
  shunt_n: {device: nfet_01v8, width: 7.0, length: 0.5, fingers: 1}
  shunt_p: {device: pfet_01v8, width: 7.0, length: 0.5, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 7.0, length: 0.5, fingers: 3}
  tg2_p:   {device: pfet_01v8, width: 7.0, length: 0.25, fingers: 6}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
