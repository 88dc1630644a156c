* glosar NAND set-reset latch

.subckt glosar_srlatch s_n r_n q qb vdd vss

* Drive q from s_n and qb
xmq_p1 q s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.6u: 5 fF logic load within 0.2 ns
xmq_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: holds q only
xmq_n1 q s_n qmid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.6u: stacked pair pulls q down
xmq_n2 qmid qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xmq_n1

* Drive qb from r_n and q
xmqb_p1 qb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xmq_p1
xmqb_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmq_p2
xmqb_n1 qb r_n qbmid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xmq_n1
xmqb_n2 qbmid q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xmq_n1

* Wire estimates
cw_q q vss 1f  $ wire estimate
cw_qb qb vss 1f  $ wire estimate

.ends glosar_srlatch
