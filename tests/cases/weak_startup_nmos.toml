[startup.nmos]
w = 1.49
l = 0.5

[startup.pmos]
w = 3.0
l = 0.5
