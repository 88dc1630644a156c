* Bootstrapped sampling switch
.subckt glosar_bootswitch vin vout trk vdd vss

* track buffer
* 0.42u/0.84u: minimum, light gate load
mtrk_inv_p trk_n trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mtrk_inv_n trk_n trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mtrk_buf_p trk_p trk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mtrk_buf_n trk_p trk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bootstrap capacitor
* 8u/8u: 115 fF at cap low, boost 0.90*vdd against the gate node's parasitic
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* charge in hold
* The charge pfet is long because at 125 C a short one leaked the boost away by 0.12 V in one track phase.
* 0.42u/0.5u: recharges in under 10 ns, leak under 1 nA at ff_hot
mcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1u/0.15u: grounds the bottom plate in a few ns
mground bottom trk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* connect capacitor across gate and input in track
* 2u/0.15u: gate rises in about 1 ns
mtop gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1u/0.15u: bottom plate follows vin within the first ns of track
mbottom bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The top pfet's gate is pulled to the bottom plate, not to ground, to hold it within vdd of the boosted node.
* 0.84u/0.15u: overpowers the pull-up at the start of track
mpull_down pgate trk_p bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42u/0.5u: weak, turns off as soon as the gate rises
mpull_up pgate gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge gate in hold
* The cascode keeps the discharge nfet within vdd of ground while the gate sits at vin + vdd.
* 1u/0.15u: gate falls in under 1 ns
mprotect gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mdischarge discharge trk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling switch
* 1.3u/0.15u: Ron 860 ohm at ss_cold and vin 1.2 V, no wider to keep the hold leakage low
mswitch vout gate vin vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends glosar_bootswitch
