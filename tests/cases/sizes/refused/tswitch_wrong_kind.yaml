#----------------------------------------------------------------------
# tswitch_wrong_kind.yaml: tswitch with a PMOS where the cell needs an NMOS
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  tg1_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  shunt_n: {device: nfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 4}
  tg2_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
