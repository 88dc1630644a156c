* glosar comparator

.subckt glosar_preamp inp inn dip din clk clkn outp outn runp runn vdd vss

* Invert the latch outputs for the tail and the set-reset latch
* The stop switches take the latch outputs through one inverter each, so integration stops
* two gate delays after either side fires. The same inverters drive the set-reset latch.
xmrunp_p runp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: light load on outp
xmrunp_n runp outp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 0.7u: the falling edge stops the tail and sets the latch
xmrunn_p runn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmrunp_p
xmrunn_n runn outn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ as xmrunp_n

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
xmtail_clk cs clk tailclk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5u: 1u saved 17 fJ but took the offset at ff_hot to 4.9 mV
xmtail_runp tailclk runp tailrun vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xmtail_clk
xmtail_runn tailrun runn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xmtail_clk

* Tail capacitor
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ 9.5u x 9.5u: decision at ss, cold, cap low with the 0.42u latch inputs

.ends glosar_preamp

.subckt glosar_latch dip din outp outn clkn vdd vss

* Input devices fed by falling dip and din
xmin_p np dip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2u/0.42u lvt: offset at ff, 1.62 V, 125 C; 0.35u gave 5.8 mV there
xmin_n nn din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmin_p

* Cross-coupled pair
xmcp_p outp outn np vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u/0.35u lvt: a second full threshold in the stack was too slow
xmcp_n outn outp nn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmcp_p
xmcn_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u/0.3u lvt: 0.3u took 0.5 mV off the offset at ff_hot
xmcn_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmcn_p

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

.subckt glosar_trim dip din trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* Invert the code at the block's edge
xminv7_p sign_n trim7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static input
xminv7_n sign_n trim7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static input
xminv6_p bit6_n trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv6_n bit6_n trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv5_p bit5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv5_n bit5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv4_p bit4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv4_n bit4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv3_p bit3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv3_n bit3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv2_p bit2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv2_n bit2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv1_p bit1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv1_n bit1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n
xminv0_p bit0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_p
xminv0_n bit0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xminv7_n

* Buffer the sign
xmsign_p sign sign_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsign_n sign sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static

* Select each bit's side, low to switch its capacitance in
* sel_p adds to dip for codes of sign 0, sel_n adds to din for codes of sign 1. Each line ends in an
* inverter so that one device holds it whatever the sign, because a line held by two devices rides
* the fall of dip or din less than one held by one, and behind NAND gates the sign alone moved the
* offset by 0.1 mV.
xmsel_p6_pb nor_p6 bit6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_p6_ps en_p6 sign nor_p6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_p6_nb en_p6 bit6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_p6_ns en_p6 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_p6_p sel_p6 en_p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_p6_n sel_p6 en_p6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: static
xmsel_n6_pb nor_n6 bit6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n6_ps en_n6 sign_n nor_n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n6_nb en_n6 bit6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n6_ns en_n6 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n6_p sel_n6 en_n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n6_n sel_n6 en_n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p5_pb nor_p5 bit5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p5_ps en_p5 sign nor_p5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p5_nb en_p5 bit5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p5_ns en_p5 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p5_p sel_p5 en_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p5_n sel_p5 en_p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n5_pb nor_n5 bit5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n5_ps en_n5 sign_n nor_n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n5_nb en_n5 bit5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n5_ns en_n5 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n5_p sel_n5 en_n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n5_n sel_n5 en_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p4_pb nor_p4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p4_ps en_p4 sign nor_p4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p4_nb en_p4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p4_ns en_p4 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p4_p sel_p4 en_p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p4_n sel_p4 en_p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n4_pb nor_n4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n4_ps en_n4 sign_n nor_n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n4_nb en_n4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n4_ns en_n4 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n4_p sel_n4 en_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n4_n sel_n4 en_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p3_pb nor_p3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p3_ps en_p3 sign nor_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p3_nb en_p3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p3_ns en_p3 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p3_p sel_p3 en_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p3_n sel_p3 en_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n3_pb nor_n3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n3_ps en_n3 sign_n nor_n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n3_nb en_n3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n3_ns en_n3 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n3_p sel_n3 en_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n3_n sel_n3 en_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p2_pb nor_p2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p2_ps en_p2 sign nor_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p2_nb en_p2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p2_ns en_p2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p2_p sel_p2 en_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p2_n sel_p2 en_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n2_pb nor_n2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n2_ps en_n2 sign_n nor_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n2_nb en_n2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n2_ns en_n2 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n2_p sel_n2 en_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n2_n sel_n2 en_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p1_pb nor_p1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p1_ps en_p1 sign nor_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p1_nb en_p1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p1_ns en_p1 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p1_p sel_p1 en_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p1_n sel_p1 en_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n1_pb nor_n1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n1_ps en_n1 sign_n nor_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n1_nb en_n1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n1_ns en_n1 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n1_p sel_n1 en_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n1_n sel_n1 en_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_p0_pb nor_p0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_p0_ps en_p0 sign nor_p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_p0_nb en_p0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_p0_ns en_p0 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_p0_p sel_p0 en_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_p0_n sel_p0 en_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n
xmsel_n0_pb nor_n0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_pb
xmsel_n0_ps en_n0 sign_n nor_n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ps
xmsel_n0_nb en_n0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_nb
xmsel_n0_ns en_n0 sign_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_ns
xmsel_n0_p sel_n0 en_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_p
xmsel_n0_n sel_n0 en_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmsel_p6_n

* Capacitance on dip and din
* Each device is an nfet whose gate is dip or din and whose source and drain its select line drives.
* A low line adds the gate capacitance through the channel, and a high one leaves the overlap and
* depletion capacitance. A minimum device is four steps, so bits 0 and 1 add a wider device to the
* chosen side and a minimum one to the other, and only the difference in width acts.
xmcap_p6 sel_p6 dip sel_p6 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.4785 as=0.4785 pd=3.88 ps=3.88  $ 1.65u/0.5u: 64 steps, less the shortfall of the codes below
xmcap_n6 sel_n6 din sel_n6 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.4785 as=0.4785 pd=3.88 ps=3.88  $ as xmcap_p6
xmcap_p5 sel_p5 dip sel_p5 vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.5 ad=0.2378 as=0.2378 pd=2.22 ps=2.22  $ 0.82u/0.5u: 32 steps, less the shortfall of the codes below
xmcap_n5 sel_n5 din sel_n5 vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.5 ad=0.2378 as=0.2378 pd=2.22 ps=2.22  $ as xmcap_p5
xmcap_p4 sel_p4 dip sel_p4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42u/0.5u: 16 steps
xmcap_n4 sel_n4 din sel_n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p4
xmcap_p3a sel_p3 dip sel_p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two minimum units: 8 steps
xmcap_p3b sel_p3 dip sel_p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p3a
xmcap_n3a sel_n3 din sel_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p3a
xmcap_n3b sel_n3 din sel_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p3a
xmcap_p2 sel_p2 dip sel_p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum unit: 4 steps
xmcap_n2 sel_n2 din sel_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p2
xmcap_p1w sel_p1 dip sel_p1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 0.63u against 0.42u: 2 steps
xmcap_p1m sel_n1 dip sel_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: the other side's reference
xmcap_n1w sel_n1 din sel_n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ as xmcap_p1w
xmcap_n1m sel_p1 din sel_p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p1m
xmcap_p0w sel_p0 dip sel_p0 vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62  $ 0.52u against 0.42u: 1 step
xmcap_p0m sel_n0 dip sel_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: the other side's reference
xmcap_n0w sel_n0 din sel_n0 vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62  $ as xmcap_p0w
xmcap_n0m sel_p0 din sel_p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmcap_p0m

.ends glosar_trim

.subckt glosar_comparator inp inn cmp cmpb clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* Buffer the clock
* clkn resets the latch and Ctail, and clkc then releases the precharge and closes the tail switch.
xmclk1_p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5u: latch and Ctail reset gates
xmclk1_n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xmclk2_p clkc clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.6u: precharge and clocked tail switch
xmclk2_n clkc clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* Pre-amplifier and latch
* The preamp's stop inverters also provide s_n and r_n.
xpreamp inp inn dip din clkc clkn outp outn s_n r_n vdd vss glosar_preamp
xlatch dip din outp outn clkn vdd vss glosar_latch
xtrim dip din trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss glosar_trim

* Hold the decision
xsr s_n r_n cmp cmpb vdd vss glosar_srlatch

.ends glosar_comparator
