#----------------------------------------------------------------------
# channel_narrowest.yaml: channel at the narrowest diode, resistor and MOS
#----------------------------------------------------------------------

cell:   channel
kit:    sky130
supply: 1.8

devices:
  clamp_n:  {device: diode_pw2nd_05v5, width: 0.29, length: 0.29, fingers: 1}
  clamp_p:  {device: diode_pd2nw_05v5, width: 0.29, length: 0.29, fingers: 1}
  series_r: {device: res_xhigh_po, width: 0.35, length: 0.51, fingers: 1}
  tg1_n:    {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg1_p:    {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_n:  {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  shunt_p:  {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg2_n:    {device: nfet_01v8, width: 0.84, length: 0.15, fingers: 1}
  tg2_p:    {device: pfet_01v8, width: 0.84, length: 0.15, fingers: 1}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
