[control.decap]
w = 0.1
