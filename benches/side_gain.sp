glosar sampler, DAC and comparator: each side's gain and step at the end levels

.include ../cells/glosar_adc.spice

* Levels, differential volts, one a frame
.param lev1=1.05 lev2=-1.05 lev3=1.19 lev4=-1.19
.param vcm=0.6

* Supply from power-up, bench reference
vsupply vdd 0 pwl(0 0 200n {vdd})
vreference refsource 0 {vref}
rreference refsource ref 10
creference ref 0 100n

* Clocks and reset, as in the converter
vbitclock clkb 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
vframeclock clks 0 pulse(0 {vdd} 2u 100p 100p 0.9999u 2u)
vreset rst_n 0 pwl(0 0 1.53u 0 1.5301u {vdd})

* Input through 1 kohm a side, changed in cycle 15 of the frame before
vsourcep sourcep 0 pwl(0 {vcm+lev1/2}
+ 3.9625u {vcm+lev1/2} 3.9725u {vcm+lev2/2} 5.9625u {vcm+lev2/2} 5.9725u {vcm+lev3/2}
+ 7.9625u {vcm+lev3/2} 7.9725u {vcm+lev4/2})
vsourcen sourcen 0 pwl(0 {vcm-lev1/2}
+ 3.9625u {vcm-lev1/2} 3.9725u {vcm-lev2/2} 5.9625u {vcm-lev2/2} 5.9725u {vcm-lev3/2}
+ 7.9625u {vcm-lev3/2} 7.9725u {vcm-lev4/2})
rsourcep sourcep vinp 1k
rsourcen sourcen vinn 1k

* Sampler, DAC and comparator, clocked by the SAR logic
* trim arrays at code zero
xadc vinp vinn ref trk drive cmpclk
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vdd 0 glosar_adc
.include sar_logic.spice
.include code_readout.spice

.save v(xadc.topp) v(xadc.topn) v(sourcep) v(sourcen) v(code)
.tran 1n 10.05u

* Inputs at each sampling instant, the top plates 1 ns before the first and the tenth evaluations,
* and the code in cycle 15
.meas tran vinp_1 find v(sourcep) at=2.5625u
.meas tran vinn_1 find v(sourcen) at=2.5625u
.meas tran topp_first_1 find v(xadc.topp) at=2.7490u
.meas tran topp_last_1 find v(xadc.topp) at=3.8740u
.meas tran topn_first_1 find v(xadc.topn) at=2.7490u
.meas tran topn_last_1 find v(xadc.topn) at=3.8740u
.meas tran code_1 find v(code) at=4.0000u
.meas tran vinp_2 find v(sourcep) at=4.5625u
.meas tran vinn_2 find v(sourcen) at=4.5625u
.meas tran topp_first_2 find v(xadc.topp) at=4.7490u
.meas tran topp_last_2 find v(xadc.topp) at=5.8740u
.meas tran topn_first_2 find v(xadc.topn) at=4.7490u
.meas tran topn_last_2 find v(xadc.topn) at=5.8740u
.meas tran code_2 find v(code) at=6.0000u
.meas tran vinp_3 find v(sourcep) at=6.5625u
.meas tran vinn_3 find v(sourcen) at=6.5625u
.meas tran topp_first_3 find v(xadc.topp) at=6.7490u
.meas tran topp_last_3 find v(xadc.topp) at=7.8740u
.meas tran topn_first_3 find v(xadc.topn) at=6.7490u
.meas tran topn_last_3 find v(xadc.topn) at=7.8740u
.meas tran code_3 find v(code) at=8.0000u
.meas tran vinp_4 find v(sourcep) at=8.5625u
.meas tran vinn_4 find v(sourcen) at=8.5625u
.meas tran topp_first_4 find v(xadc.topp) at=8.7490u
.meas tran topp_last_4 find v(xadc.topp) at=9.8740u
.meas tran topn_first_4 find v(xadc.topn) at=8.7490u
.meas tran topn_last_4 find v(xadc.topn) at=9.8740u
.meas tran code_4 find v(code) at=10.0000u

.end
