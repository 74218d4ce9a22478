[guard]
clearance = -0.5
