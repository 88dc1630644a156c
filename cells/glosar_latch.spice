* glosar regenerative latch

.subckt glosar_latch dip din outp outn clk vdd vss

* Invert clk
xmclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: drives two minimum reset gates
xmclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Input devices fed by falling dip and din
xmin_p np dip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u/0.35u lvt: a third of the 2u/0.5u gate on dip
xmin_n nn din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmin_p

* Cross-coupled pair
xmcp_p outp outn np vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u/0.35u lvt: a second full threshold in the stack was too slow
xmcp_n outn outp nn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmcp_p
xmcn_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u lvt: joins regeneration earlier at ss_cold
xmcn_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmcn_p

* Reset outputs low
xmrst_p outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: small output load
xmrst_n outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: as xmrst_p

* Wire estimates
cw_outp outp vss 1f  $ wire estimate
cw_outn outn vss 1f  $ wire estimate

.ends glosar_latch
