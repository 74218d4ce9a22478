[startup.sense]
w = 0.14
l = 0.13
