[half.clock]
units = [1, 3, 9]
