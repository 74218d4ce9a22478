* a piece of R1 under Magic's own name between the two halves' control nets
.subckt vco_adc vin_p vin_n clk vdd vss
X0 xp_xcore_vctl net_9_4_2 vss rppd l=1.5u w=0.5u b=0
X1 net_9_4_2 xn_xcore_vctl vss rppd l=1.5u w=0.5u b=0
Cw0 net_9_4_2 vss 1e-16
.ends vco_adc
