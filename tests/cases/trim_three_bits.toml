[control.trim]
weights = [1, 2, 4]
code = 5
