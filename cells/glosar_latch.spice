* glosar regenerative latch

.subckt glosar_latch dip din outp outn clk vdd vss

* Invert clk
xmclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: drives two minimum reset gates
xmclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Input devices fed by falling dip and din
xmin_p np dip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2u/0.5u lvt: latch offset at ff_hot, fires 0.5 V below vdd at ss_cold
xmin_n nn din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmin_p

* Cross-coupled pair
xmcp_p outp outn np vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u/0.35u lvt: a second full threshold in the stack was too slow
xmcp_n outn outp nn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmcp_p
xmcn_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u lvt: joins regeneration earlier at ss_cold
xmcn_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmcn_p

* Reset outputs low
* Each reset path also passes through a device gated by its own side's dip or din. An output is
* cleared only once its input device has been turned off by the precharge, because clearing the
* winning side while its input device still conducts cost about 15 fC from vdd.
xmrst_p outp clkb rstp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: small output load
xmrst_n outn clkb rstn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: as xmrst_p
xmrstdip_p rstp dip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: 0.7 fF on dip
xmrstdip_n rstn din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: as xmrstdip_p

* Wire estimates
cw_outp outp vss 1f  $ wire estimate
cw_outn outn vss 1f  $ wire estimate

.ends glosar_latch
