#----------------------------------------------------------------------
# tswitch_switched_narrowest.yaml: switched wells at the narrowest finger
#----------------------------------------------------------------------
# The body switches stand at the least length that the builder takes.

cell:   tswitch_switched
kit:    sky130
supply: 1.8

devices:
  tg1_n:       {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg1_p:       {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg2_n:       {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg2_p:       {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_n:     {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_p:     {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  dummy_n:     {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  dummy_p:     {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  body_rail_n: {device: nfet_01v8, width: 0.84, length: 0.5,  fingers: 1}
  body_rail_p: {device: pfet_01v8, width: 0.84, length: 0.5,  fingers: 1}
  body_node_n: {device: nfet_01v8, width: 0.84, length: 0.5,  fingers: 1}
  body_node_p: {device: pfet_01v8, width: 0.84, length: 0.5,  fingers: 1}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
