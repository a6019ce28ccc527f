#----------------------------------------------------------------------
# channel_short_diode.yaml: channel with a clamp stripe too short for a contact
#----------------------------------------------------------------------

cell:   channel
kit:    sky130
supply: 1.8

devices:
  clamp_n: {device: diode_pw2nd_05v5, width: 10.0, length: 0.2, fingers: 2}
  clamp_p: {device: diode_pd2nw_05v5, width: 10.0, length: 2.0, fingers: 2}
  series_r: {device: res_xhigh_po, width: 5.73, length: 0.8, fingers: 1}
  tg1_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  tg1_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 8}
  shunt_n: {device: nfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  shunt_p: {device: pfet_01v8, width: 2.0, length: 0.15, fingers: 2}
  tg2_n:   {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 4}
  tg2_p:   {device: pfet_01v8, width: 5.0, length: 0.15, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
