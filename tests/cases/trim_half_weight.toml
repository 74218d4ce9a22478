[control.trim]
weights = [1, 2.5, 4, 8, 16]
