[control.r2]
segments = 0
