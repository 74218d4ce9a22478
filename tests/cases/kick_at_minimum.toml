[startup.kick]
w = 0.15
l = 0.13
