[design]
name = "vco_adc"
kit = "ihp-sg13g2"
