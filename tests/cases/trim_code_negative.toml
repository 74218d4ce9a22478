[control.trim]
code = -1
