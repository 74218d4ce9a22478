[half.clock]
units = [2, 8]
