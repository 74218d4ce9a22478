[startup.load]
w = 0.15
l = 0.27
