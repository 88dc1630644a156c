* glosar dynamic-bias pre-amplifier

.subckt glosar_preamp inp inn dip din clk stop vdd vss

* Buffer clk and stop
xmclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: light load on the clock tree
xmclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: balances the 1u pfet
xmclkd_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3u: drives precharge and tail gates
xmclkd_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5u: fast fall ends evaluation
xmstop_p stopb stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: stop path is one stage
xmstop_n stopb stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: opens the tail quickly on stop

* Precharge dip and din
xmpre_p dip clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: recharges dip within the reset phase
xmpre_n din clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmpre_p

* Input pair, two fingers a side
xmin_p1 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 2x 3.5u/0.45u: pair offset 4.4 mV sigma
xmin_n1 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1
xmin_n2 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1
xmin_p2 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.45 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as xmin_p1

* Reset Ctail
* The common source is left floating while clk is low. Grounding it with dip at vdd would pass
* the pair's full current for the whole reset phase.
xmtail_rst tail clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: empties Ctail well within reset

* Tail switch, opened by clk low or by stop
xmtail_clk cs clkd tailmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3u: series pair must not limit peak current
xmtail_stop tailmid stopb tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3u: as xmtail_clk

* Tail capacitor
* Ctail is sized at ss_cold with the input common mode at 0.84 V, where the pair runs out of Vgs
* soonest. The latch fires once dip and din have fallen about 0.83 V, so their common-mode drop
* must reach 0.93 V. The tail settles near 0.33 V, Cp is about 16 fF a side and the floating
* common source adds about 5 fC, so 2 x 16 fF x 0.93 V + 5 fC needs about 100 fF.
* At 76 fF the drop did reach 1.1 V, but only as the pair ran out of Vgs, and decisions took 3.8 ns.
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 7u x 7u: 102 fF, 117 fF at cap high

* Wire estimates
cw_dip dip vss 2f  $ wire estimate
cw_din din vss 2f  $ wire estimate
cw_cs cs vss 1f  $ wire estimate
cw_tail tail vss 1f  $ wire estimate

.ends glosar_preamp
