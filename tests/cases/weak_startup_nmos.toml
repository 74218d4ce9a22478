[startup.nmos]
w = 1.49
l = 0.5
