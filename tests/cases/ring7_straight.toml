[ring]
stages = 7
closure = "straight"

[half]
slices = 7

[pair]
halves = [7, 7]
