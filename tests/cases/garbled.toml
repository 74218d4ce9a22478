[design]
name = "vco_adc"
kit = "ihp-sg13g2"

[ring
stages = 8
