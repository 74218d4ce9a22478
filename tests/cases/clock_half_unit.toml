[half.clock]
units = [1, 2.5]
