[startup.pmos]
w = 3.01
l = 0.5
