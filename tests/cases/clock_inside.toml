[half.clock]
units = [3, 10]
