* vco_adc pair with 10.1 aF between the halves in two capacitors
.subckt vco_adc vin_p vin_n clk yp0 yn0 vdd vss
X0 xp_xcore_p0 xp_xcore_ring_n0 xp_xcore_vctl xp_xcore_vctl sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.3u pre_layout=0
X1 xp_xcore_p0 xp_xcore_ring_n0 vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.3u pre_layout=0
X2 xn_xcore_p0 xn_xcore_ring_n0 xn_xcore_vctl xn_xcore_vctl sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.3u pre_layout=0
X3 xn_xcore_p0 xn_xcore_ring_n0 vss vss sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.3u pre_layout=0
X4 xp_xslice0_xpair_clkb clk vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 xn_xslice0_xpair_clkb clk vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 xn_xcore_p0 xp_xcore_p0 6e-18
Cw1 xn_xslice0_xpair_clkb xp_xcore_p0 4.1e-18
Cw2 clk xp_xcore_p0 1.2e-15
Cw3 vss xp_xcore_p0 2.5e-15
Cw4 xp_xcore_p0 xp_xcore_ring_n0 8e-16
Cw5 clk xn_xcore_p0 1.1e-15
Cw6 vss xn_xcore_p0 2.5e-15
.ends vco_adc
