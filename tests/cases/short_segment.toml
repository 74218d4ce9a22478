[control.segment]
l = 0.49
