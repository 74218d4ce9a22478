[guard]
clearance = 0.2
