[control.segment]
w = 0.4
