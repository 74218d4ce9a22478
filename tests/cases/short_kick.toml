[startup.kick]
w = 0.5
l = 0.12
