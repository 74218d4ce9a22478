[startup.nmos]
w = 1.51
l = 0.5
