[ring]
stages = 2
closure = "crossed"
