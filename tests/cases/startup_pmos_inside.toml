[startup.nmos]
w = 1.5
l = 0.5

[startup.pmos]
w = 3.01
l = 0.5
