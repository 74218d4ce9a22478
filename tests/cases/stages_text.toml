[ring]
stages = "eight"
closure = "crossed"
