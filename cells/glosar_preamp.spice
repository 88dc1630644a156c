* glosar dynamic-bias pre-amplifier

.subckt glosar_preamp inp inn dip din clk outp outn runp runn vdd vss

* Buffer clk
xmclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: drives one small inverter
xmclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xmclkd_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: precharge and clk tail gates, 5 fF
xmclkd_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: balances the 1u pfet

* Invert the latch outputs for the tail and the set-reset latch
* The stop switches take the latch outputs through one inverter each, so integration stops
* two gate delays after either side fires. The same inverters drive the set-reset latch.
xmrunp_p runp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: light load on outp
xmrunp_n runp outp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 0.7u: the falling edge stops the tail and sets the latch
xmrunn_p runn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmrunp_p
xmrunn_n runn outn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ as xmrunp_n

* Precharge dip and din
xmpre_p dip clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: 62 ns of reset, small drain on dip
xmpre_n din clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmpre_p

* Input pair, two fingers a side
xmin_p1 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 2x 3.5u/0.45u: pair offset 4.4 mV sigma
xmin_n1 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1
xmin_n2 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1
xmin_p2 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1

* Reset Ctail
* The common source is left floating while clk is low. Grounding it with dip at vdd would pass
* the pair's full current for the whole reset phase.
xmtail_rst tail clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: empties Ctail well within reset

* Tail switch, opened by clk low or by either latch output
xmtail_clk cs clkd tailclk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2u: three in series stay below 2 kOhm
xmtail_runp tailclk runp tailrun vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmtail_clk
xmtail_runn tailrun runn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmtail_clk

* Tail capacitor
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 7u x 7u: 102 fF, drop at ss_cold

* Wire estimates
cw_dip dip vss 2f  $ wire estimate
cw_din din vss 2f  $ wire estimate
cw_cs cs vss 1f  $ wire estimate
cw_tail tail vss 1f  $ wire estimate
cw_clkd clkd vss 1f  $ wire estimate
cw_runp runp vss 0.5f  $ wire estimate
cw_runn runn vss 0.5f  $ wire estimate

.ends glosar_preamp
