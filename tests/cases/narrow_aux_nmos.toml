[stage.aux.nmos]
w = 0.14
l = 0.5
