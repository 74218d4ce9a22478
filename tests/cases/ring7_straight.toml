[ring]
stages = 7
closure = "straight"
