* floating metal between the halves, one piece alone and two in a chain, and an island coupled to nothing else
.subckt vco_adc vin_p vin_n clk vdd vss
Cw0 xn_xcore_p0 xp_xcore_p0 7e-18
Cw1 net_12_7_1_5 xp_xcore_p0 2e-17
Cw2 net_12_7_1_5 xn_xcore_p0 2e-17
Cw3 net_12_7_1_5 vss 6e-17
Cw4 net_12_7_4_22 xp_xcore_p1 2.4e-17
Cw5 net_12_7_4_22 net_12_7_6_94 2.4e-17
Cw6 net_12_7_6_94 xn_xcore_p1 2.4e-17
Cw7 net_1_1_1 net_1_1_2 1e-17
Rfloat0 net_12_7_1_5 0 1e15
Rfloat1 net_12_7_4_22 0 1e15
Rfloat2 net_12_7_6_94 0 1e15
Rfloat3 net_1_1_1 0 1e15
Rfloat4 net_1_1_2 0 1e15
.ends vco_adc
