#----------------------------------------------------------------------
# tswitch_widest.yaml: tswitch with series switches at the widest MOS finger
#----------------------------------------------------------------------

cell:   tswitch
kit:    sky130
supply: 1.8

devices:
  tg1_n:   {device: nfet_01v8, width: 100.0, length: 0.15, fingers: 2}
  tg1_p:   {device: pfet_01v8, width: 100.0, length: 0.15, fingers: 1}
  shunt_n: {device: nfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 7.0, length: 0.15, fingers: 3}
  tg2_p:   {device: pfet_01v8, width: 7.0, length: 0.15, fingers: 3}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
