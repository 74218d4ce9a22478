[startup.sense]
w = "0.15"
