[control.trim]
code = 64
