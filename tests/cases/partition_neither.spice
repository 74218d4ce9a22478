* a resistor under Magic's own name that reaches only vss
.subckt vco_adc vin_p vin_n clk vdd vss
X0 xp_xcore_vctl xp_xcore_xcontrol_bank6 vss rppd l=1.5u w=0.5u b=0
X1 xn_xcore_vctl xn_xcore_xcontrol_bank6 vss rppd l=1.5u w=0.5u b=0
X2 net_3_8_1 vss vss rppd l=1.5u w=0.5u b=0
Cw0 net_3_8_1 xp_xcore_vctl 2e-17
.ends vco_adc
