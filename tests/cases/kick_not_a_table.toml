[startup]
kick = "0.5 by 0.13"
