* made-up comparator core with a transistor missing its body
.subckt glosar_comparator inp inn cmp cmpb clk trim1 trim0 vdd vss
X0 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.245 pd=1.98 as=0.1645 ps=1.19 w=0.5 l=0.15
X1 clkn clk vss vss sky130_fd_pr__nfet_01v8 ad=0.2058 pd=1.82 as=0.2058 ps=1.82 w=0.42 l=0.15
X2 vdd clkn clkc vdd sky130_fd_pr__pfet_01v8 ad=0.189 pd=1.29 as=0.294 ps=2.18 w=0.6 l=0.15
X3 vdd clkc dip sky130_fd_pr__pfet_01v8 ad=0.1645 pd=1.19 as=0.2058 ps=1.82 w=0.42 l=0.15
X4 din clkc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2058 pd=1.82 as=0.189 ps=1.29 w=0.42 l=0.15
X5 xlatch_np dip vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.405 pd=2.455 as=0.405 ps=2.555 w=2 l=0.42
X6 outp outn xlatch_np vdd sky130_fd_pr__pfet_01v8_lvt ad=0.39 pd=2.78 as=0.405 ps=2.455 w=1 l=0.35
X7 outp clkn xlatch_rstp vss sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.115 as=0.1449 ps=1.11 w=0.42 l=0.15
X8 s_n outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.245 pd=1.98 as=0.405 ps=2.555 w=0.5 l=0.15
X9 vdd outn r_n vdd sky130_fd_pr__pfet_01v8 ad=0.405 pd=2.555 as=0.245 ps=1.98 w=0.5 l=0.15
X10 cmp s_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1449 pd=1.11 as=0.2058 ps=1.82 w=0.42 l=0.15
X11 xsr_qmid cmpb vss vss sky130_fd_pr__nfet_01v8 ad=0.1449 pd=1.11 as=0.2058 ps=1.82 w=0.42 l=0.15
X12 xtrim_t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1449 pd=1.11 as=0.2058 ps=1.82 w=0.42 l=0.15
X13 dip xtrim_t0b xtrim_c0 vdd sky130_fd_pr__pfet_01v8 ad=0.1449 pd=1.11 as=0.2058 ps=1.82 w=0.42 l=0.15
X14 dip inp xpreamp_cs vss sky130_fd_pr__nfet_01v8_lvt ad=1.02 pd=6.68 as=0.585 ps=3.39 w=3 l=0.45
X15 xpreamp_tail vss sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
X16 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1449 pd=1.11 as=0.1449 ps=1.11 w=0.42 l=0.15
Cw0 clkn vss 1.3e-15
Cw1 dip vdd 4.8e-16
Cw2 dip din
+ 2.5e-16
Cw3 vdd vss 1.1e-14
.ends glosar_comparator
