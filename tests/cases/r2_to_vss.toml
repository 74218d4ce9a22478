[control]
r2_return = "vss"
