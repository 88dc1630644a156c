glosar converter, eight levels and the two end points

.include ../cells/glosar_adc.spice

* Levels, differential volts
.param lev1=-1.05 lev2=-0.75 lev3=-0.45 lev4=-0.15 lev5=0.15 lev6=0.45 lev7=0.75 lev8=1.05
.param end1=1.19 end2=-1.19
.param vcm=0.6

* Supply from power-up, bench reference
vsupply vdd 0 pwl(0 0 200n {vdd})
vreference refsource 0 {vref}
rreference refsource ref 10
creference ref 0 100n

* Clocks and reset
vbitclock clkb 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
vframeclock clks 0 pulse(0 {vdd} 2u 100p 100p 0.9999u 2u)
vreset rst_n 0 pwl(0 0 1.53u 0 1.5301u {vdd})

* Input, one level a frame, changed in cycle 15 of the frame before
vsourcep sourcep 0 pwl(0 {vcm+lev1/2}
+ 3.9625u {vcm+lev1/2} 3.9725u {vcm+lev2/2} 5.9625u {vcm+lev2/2} 5.9725u {vcm+lev3/2}
+ 7.9625u {vcm+lev3/2} 7.9725u {vcm+lev4/2} 9.9625u {vcm+lev4/2} 9.9725u {vcm+lev5/2}
+ 11.9625u {vcm+lev5/2} 11.9725u {vcm+lev6/2} 13.9625u {vcm+lev6/2} 13.9725u {vcm+lev7/2}
+ 15.9625u {vcm+lev7/2} 15.9725u {vcm+lev8/2} 17.9625u {vcm+lev8/2} 17.9725u {vcm+end1/2}
+ 19.9625u {vcm+end1/2} 19.9725u {vcm+end2/2})
vsourcen sourcen 0 pwl(0 {vcm-lev1/2}
+ 3.9625u {vcm-lev1/2} 3.9725u {vcm-lev2/2} 5.9625u {vcm-lev2/2} 5.9725u {vcm-lev3/2}
+ 7.9625u {vcm-lev3/2} 7.9725u {vcm-lev4/2} 9.9625u {vcm-lev4/2} 9.9725u {vcm-lev5/2}
+ 11.9625u {vcm-lev5/2} 11.9725u {vcm-lev6/2} 13.9625u {vcm-lev6/2} 13.9725u {vcm-lev7/2}
+ 15.9625u {vcm-lev7/2} 15.9725u {vcm-lev8/2} 17.9625u {vcm-lev8/2} 17.9725u {vcm-end1/2}
+ 19.9625u {vcm-end1/2} 19.9725u {vcm-end2/2})
rsourcep sourcep vinp 1k
rsourcen sourcen vinn 1k

* Converter
* trim arrays at code zero
xadc vinp vinn ref trk drive cmpclk
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vdd 0 glosar_adc

* SAR logic in Icarus, behind bridges with 100 ps edges
.include sar_logic.spice

* Output code, read from dout
.include code_readout.spice

* Differential source level
blevel level 0 v = v(sourcep) - v(sourcen)

* Comparator common mode, in the last nanosecond before clkb falls in cycles 5 to 14
* Sample it before the edge, because the kickback moves the top plates once the comparator evaluates.
vframe frame 0 pulse(0 1 2.7u 1n 1n 1.2u 2u)
vwindow window 0 pulse(0 1 123.9n 10p 10p 1n 125n)
bsample sample 0 v = v(frame)*v(window)
bcommon common 0 v = v(sample)*(v(xadc.topp)+v(xadc.topn))/2

.save v(code) v(level) v(dvalid) v(sample) v(common)
.tran 1n 22.05u

* Levels at each sampling instant, codes in the middle of cycle 15
.meas tran level_1 find v(level) at=2.5625u
.meas tran code_1 find v(code) at=4.0u
.meas tran level_2 find v(level) at=4.5625u
.meas tran code_2 find v(code) at=6.0u
.meas tran level_3 find v(level) at=6.5625u
.meas tran code_3 find v(code) at=8.0u
.meas tran level_4 find v(level) at=8.5625u
.meas tran code_4 find v(code) at=10.0u
.meas tran level_5 find v(level) at=10.5625u
.meas tran code_5 find v(code) at=12.0u
.meas tran level_6 find v(level) at=12.5625u
.meas tran code_6 find v(code) at=14.0u
.meas tran level_7 find v(level) at=14.5625u
.meas tran code_7 find v(code) at=16.0u
.meas tran level_8 find v(level) at=16.5625u
.meas tran code_8 find v(code) at=18.0u
.meas tran end_level_1 find v(level) at=18.5625u
.meas tran end_code_1 find v(code) at=20.0u
.meas tran end_level_2 find v(level) at=20.5625u
.meas tran end_code_2 find v(code) at=22.0u

* Comparator common mode, mean over the 100 evaluations
.meas tran common_integral integ v(common) from=2.6u to=22.05u
.meas tran sample_integral integ v(sample) from=2.6u to=22.05u
.meas tran vcm_cmp_v param='common_integral/sample_integral'

* dvalid must be high at each read
.meas tran valid_1 find v(dvalid) at=4.0u
.meas tran valid_10 find v(dvalid) at=22.0u

.end
