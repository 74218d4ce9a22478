[startup.nmos]
w = 1.5
l = 0.5

[startup.pmos]
w = 2.99
l = 0.5
