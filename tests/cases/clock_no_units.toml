[half.clock]
units = []
