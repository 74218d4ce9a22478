[half]
slices = 7
