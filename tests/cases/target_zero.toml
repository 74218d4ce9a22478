[control.trim]
target_mhz = 0.0
