* glosar NAND set-reset latch

.subckt glosar_srlatch s_n r_n q qb vdd vss

* Drive q from s_n and qb
xmq_p1 q s_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: drives 5 fF logic load
xmq_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_p1
xmq_n1 q s_n qmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: stacked pair, twice the inverter width
xmq_n2 qmid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_n1

* Drive qb from r_n and q
xmqb_p1 qb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_p1
xmqb_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_p1
xmqb_n1 qb r_n qbmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_n1
xmqb_n2 qbmid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1u: as xmq_n1

* Wire estimates
cw_q q vss 1f  $ wire estimate
cw_qb qb vss 1f  $ wire estimate

.ends glosar_srlatch
