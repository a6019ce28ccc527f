#----------------------------------------------------------------------
# channel_supply_offset.yaml: channel whose supply sides nearly share a height
#----------------------------------------------------------------------
# A random size draw put the lower clamp's inner ring and the T-switch's
# p-tap ring less than a via2 pitch apart in height, and the supply route
# then failed met2.2. The route now runs straight where the sides overlap.

cell:   channel
kit:    sky130
supply: 1.8

devices:
  clamp_n:  {device: diode_pw2nd_05v5, width: 6.235, length: 3.395, fingers: 1}
  clamp_p:  {device: diode_pd2nw_05v5, width: 19.52, length: 2.08, fingers: 1}
  series_r: {device: res_xhigh_po, width: 5.73, length: 9.29, fingers: 1}
  tg1_n:    {device: nfet_01v8, width: 9.05, length: 0.18, fingers: 7}
  tg1_p:    {device: pfet_01v8, width: 1.28, length: 0.935, fingers: 2}
  shunt_n:  {device: nfet_01v8, width: 9.18, length: 0.15, fingers: 1}
  shunt_p:  {device: pfet_01v8, width: 3.995, length: 0.25, fingers: 6}
  tg2_n:    {device: nfet_01v8, width: 4.2, length: 0.25, fingers: 3}
  tg2_p:    {device: pfet_01v8, width: 3.76, length: 1.545, fingers: 4}

matched:
  - [tg1_n, tg1_p]
  - [tg2_n, tg2_p]
