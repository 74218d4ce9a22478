[ring]
stages = 7
closure = "crossed"
