[startup.pmos]
w = 2.99
l = 0.5
