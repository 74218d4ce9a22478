[control]
r2_return = "vdd"
