[stage.main.pmos]
w = 3.0
l = 0.12
