[ring]
stages = 8
closure = "straight"
