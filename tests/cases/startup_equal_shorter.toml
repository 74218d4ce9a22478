[startup.nmos]
w = 1.2
l = 0.4

[startup.pmos]
w = 2.4
l = 0.4
