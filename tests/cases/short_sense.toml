[startup.sense]
w = 0.15
l = 0.12
