[half.clock]
units = [3, 9]
