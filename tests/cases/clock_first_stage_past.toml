[half.clock]
units = [2, 12]
