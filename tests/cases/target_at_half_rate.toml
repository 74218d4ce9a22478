[control.trim]
target_mhz = 50.0
