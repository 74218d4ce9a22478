[control.trim.switch]
l = 0.12
