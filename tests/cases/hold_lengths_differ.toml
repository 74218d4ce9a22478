[readout.hold.pmos]
w = 0.6
l = 0.15
