[pair]
halves = [8, 12]
