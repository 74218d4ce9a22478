[control]
r2_return = "vin"
