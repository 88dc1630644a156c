* The routed netlist orders its ports by name, with the supplies last
xsar clkb clks cmp cmpclk
+ dn0 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dp0 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ drive dvalid rst_n trk 0 vdd glosar_sar
