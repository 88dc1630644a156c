* glosar SAR logic in Icarus, behind bridges with 100 ps edges

abridgein [rst_n clks clkb cmp] [rst_n_d clks_d clkb_d cmp_d] tologic
asar [rst_n_d clks_d clkb_d cmp_d]
+ [trk_d cmpclk_d drive_d dvalid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dp16_d dp15_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn16_d dn15_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] sar
abridgeout [trk_d cmpclk_d drive_d dvalid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dp16_d dp15_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn16_d dn15_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [trk cmpclk drive dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] fromlogic
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/glosar_sar_cosim.vvp"] delay=10p
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
