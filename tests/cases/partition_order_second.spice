* xp_xcore_p1 sums 7 aF and is listed last, xp_xcore_p2 holds the largest capacitor
.subckt vco_adc vin_p vin_n clk vdd vss
Cw0 vss xp_xcore_p2 3e-15
Cw1 xn_xcore_p3 xp_xcore_p2 6e-18
Cw2 xn_xcore_p2 xp_xcore_p1 3e-18
Cw3 xn_xcore_p1 xp_xcore_p1 4e-18
.ends vco_adc
