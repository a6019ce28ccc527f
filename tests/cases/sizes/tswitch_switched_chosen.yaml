#----------------------------------------------------------------------
# tswitch_switched_chosen.yaml: switched wells at the chosen size
#----------------------------------------------------------------------

cell:   tswitch_switched
kit:    sky130
supply: 1.8

devices:
  tg1_n:       {device: nfet_01v8, width: 7.0,  length: 0.15, fingers: 200}
  tg1_p:       {device: pfet_01v8, width: 7.0,  length: 0.15, fingers: 200}
  tg2_n:       {device: nfet_01v8, width: 7.0,  length: 0.25, fingers: 14}
  tg2_p:       {device: pfet_01v8, width: 7.0,  length: 0.25, fingers: 22}
  shunt_n:     {device: nfet_01v8, width: 2.0,  length: 0.15, fingers: 2}
  shunt_p:     {device: pfet_01v8, width: 2.0,  length: 0.15, fingers: 2}
  dummy_n:     {device: nfet_01v8, width: 7.35, length: 0.25, fingers: 6}
  dummy_p:     {device: pfet_01v8, width: 7.35, length: 0.25, fingers: 6}
  body_rail_n: {device: nfet_01v8, width: 0.84, length: 4.0,  fingers: 1}
  body_rail_p: {device: pfet_01v8, width: 0.84, length: 4.0,  fingers: 1}
  body_node_n: {device: nfet_01v8, width: 0.84, length: 4.0,  fingers: 1}
  body_node_p: {device: pfet_01v8, width: 0.84, length: 4.0,  fingers: 1}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
