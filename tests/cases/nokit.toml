[design]
kit = "nokit"
