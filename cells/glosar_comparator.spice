* glosar comparator

.subckt glosar_preamp inp inn dip din clk clkn outp outn runp runn vdd vss

* Invert the latch outputs for the tail and the set-reset latch
* The stop switches take the latch outputs through one inverter each, so integration stops
* two gate delays after either side fires. The same inverters drive the set-reset latch.
xmrunp_p runp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: light load on outp
xmrunp_n runp outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: the falling edge stops the tail and sets the latch; with the minimum pfet, 3 fJ less than 0.7u and 0.5u
xmrunn_p runn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmrunp_p
xmrunn_n runn outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmrunp_n

* Precharge dip and din
xmpre_p dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: 62 ns of reset, small drain on dip
xmpre_n din clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmpre_p

* Input pair, four fingers a side
* The fingers form the ABBA over BAAB quad of the layout.
xmin_p1 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ 4x 3u/0.45u: pair offset 3.4 mV sigma
xmin_n1 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_n2 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_p2 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_n3 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_p3 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_p4 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1
xmin_n4 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.45 ad=0.87 as=0.435 pd=6.58 ps=3.29  $ as xmin_p1

* Reset Ctail
* The common source is left floating while clk is low. Grounding it with dip at vdd would pass
* the pair's full current for the whole reset phase.
xmtail_rst tail clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: empties Ctail well within reset

* Tail switch, opened by clk low or by either latch output
xmtail_clk cs clk tailclk vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 0.8u/0.15u lvt: the series resistance slows Ctail's charging, so less charge flows before the stop; 1u drew 8 fJ more
xmtail_runp tailclk runp tailrun vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xmtail_clk
xmtail_runn tailrun runn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xmtail_clk

* Tail capacitor
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4  $ 10.4u x 10.4u: decision within 2.7 ns at ss, cold, cap low with the 0.8u tail switches

.ends glosar_preamp

.subckt glosar_latch dip din outp outn clkn vdd vss

* Input devices fed by falling dip and din
xmin_p np dip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2u/0.42u lvt: offset at ff, 1.62 V, 125 C; 0.35u gave 5.8 mV there
xmin_n nn din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmin_p

* Cross-coupled pair
xmcp_p outp outn np vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 0.8u/0.35u lvt: lighter outputs, 3 fJ less than 1u; 0.6u took the offset at ff_hot_lowv to 5.0 mV
xmcp_n outn outp nn vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xmcp_p
xmcn_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.42u/0.3u lvt: the length keeps the offset at ff_hot, the width the output load
xmcn_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmcn_p

* Reset outputs low
* Each reset path also passes through a device gated by its own side's dip or din. An output is
* cleared only once its input device has been turned off by the precharge, because clearing the
* winning side while its input device still conducts cost about 15 fC from vdd.
xmrst_p outp clkn rstp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: small output load
xmrst_n outn clkn rstn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: as xmrst_p
xmrstdip_p rstp dip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: 0.7 fF on dip
xmrstdip_n rstn din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: as xmrstdip_p

.ends glosar_latch

.subckt glosar_srlatch s_n r_n q qb vdd vss

* Drive q from s_n and qb
xmq_p1 q s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: 5 fF logic load within 0.3 ns
xmq_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: holds q only
xmq_n1 q s_n qmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: stacked pair pulls q down
xmq_n2 qmid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_n1

* Drive qb from r_n and q
xmqb_p1 qb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_p1
xmqb_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_p2
xmqb_n1 qb r_n qbmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_n1
xmqb_n2 qbmid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_n1

.ends glosar_srlatch

.subckt glosar_comparator inp inn cmp cmpb clk vdd vss

* Buffer the clock
* clkn resets the latch and Ctail, and clkc then releases the precharge and closes the tail switch.
xmclk1_p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: latch and Ctail reset gates within the reset phase
xmclk1_n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xmclk2_p clkc clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: precharge and clocked tail switch
xmclk2_n clkc clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Pre-amplifier and latch
* The preamp's stop inverters also provide s_n and r_n.
xpreamp inp inn dip din clkc clkn outp outn s_n r_n vdd vss glosar_preamp
xlatch dip din outp outn clkn vdd vss glosar_latch

* Hold the decision
xsr s_n r_n cmp cmpb vdd vss glosar_srlatch

.ends glosar_comparator
