* glosar comparator

.subckt glosar_comparator_inv out in vdd vss wp=1 wn=0.5
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ width set by each instance
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ width set by each instance
.ends glosar_comparator_inv

.subckt glosar_comparator inp inn cmp cmpb clk vdd vss

* Buffer the clock
xclk1 clkn clk vdd vss glosar_comparator_inv wp=0.5 wn=0.42  $ 0.5u/0.42u: light load on the logic
xclk2 clkc clkn vdd vss glosar_comparator_inv wp=1 wn=0.5  $ 1u/0.5u: two small clock inverters and 3 fF of wire

* Pre-amplifier and latch
* The preamp's stop inverters also provide s_n and r_n.
xpreamp inp inn dip din clkc outp outn s_n r_n vdd vss glosar_preamp
xlatch dip din outp outn clkc vdd vss glosar_latch

* Hold the decision
xsr s_n r_n cmp cmpb vdd vss glosar_srlatch

* Wire estimates
cw_clkc clkc vss 3f  $ wire estimate
cw_s_n s_n vss 1f  $ wire estimate
cw_r_n r_n vss 1f  $ wire estimate

.ends glosar_comparator
