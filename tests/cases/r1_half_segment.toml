[control.r1]
segments = 7.5
