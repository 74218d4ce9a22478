[startup.load]
w = 0.14
l = 0.5
