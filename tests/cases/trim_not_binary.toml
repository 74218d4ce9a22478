[control.trim]
weights = [1, 2, 3, 8, 16]
