* R1 pieces of each half under Magic's own names, one reaching half P only through rppd resistors
.subckt vco_adc vin_p vin_n clk vdd vss
X0 net_17_2_8_44 xp_xcore_vctl vss rppd l=1.5u w=0.5u b=0
X1 net_18_1_3
+ net_17_2_8_44 vss rppd l=1.5u w=0.5u b=0
X2 xn_xcore_vctl net_5_6_1_07 vss rppd l=1.5u w=0.5u b=0
X3 xn_xcore_p0 xn_xcore_ring_n0 xn_xcore_vctl xn_xcore_vctl sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.3u pre_layout=0
Cw0 net_18_1_3 xn_xcore_vctl 3e-18
Cw1 xn_xcore_vctl xp_xcore_vctl 2e-18
Cw2 net_17_2_8_44 vss 1.1771e-16
Cw3 net_5_6_1_07 net_18_1_3 1e-18
Cw4 net_17_2_8_44 net_18_1_3 4e-16
.ends vco_adc
