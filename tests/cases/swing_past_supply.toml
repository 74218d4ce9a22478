[input]
common_mode = 0.6
swing = 0.7
