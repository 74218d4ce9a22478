[control.decap]
l = 0.12
