#----------------------------------------------------------------------
# tswitch_narrowest.yaml: tswitch at the narrowest MOS finger
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg1_p:   {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_n: {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_p: {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg2_n:   {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 2}
  tg2_p:   {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 2}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
