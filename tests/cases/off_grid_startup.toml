[startup.nmos]
w = 1.505
l = 0.5
