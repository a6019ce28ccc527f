#----------------------------------------------------------------------
# dummy_pair.yaml: matched pair for the dummy check tests
#----------------------------------------------------------------------

cell:   pair
kit:    sky130
supply: 1.8

devices:
  m1: {device: nfet_01v8, width: 1.0, length: 0.15, fingers: 2}
  m2: {device: pfet_01v8, width: 1.0, length: 0.15, fingers: 2}

matched:
  - [m1, m2]
