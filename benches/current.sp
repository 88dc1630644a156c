glosar current, one conversion after a hold, logic from the routed netlist

.include ../cells/glosar_adc.spice
.include ../build/routed/glosar_sar.spice

.param level=0.15 vcm=0.6

* Supply from power-up, bench reference, meters at the pins
vsupply supply 0 pwl(0 0 200n {vdd})
vsupplymeter supply vdd 0
vreference refsource 0 {vref}
rreference refsource refcap 10
creference refcap 0 100n
vreferencemeter refcap ref 0

* Clocks and reset
* Reset is released 10 ns after the supply is up, and clks rises one clkb cycle later, so the frame
* starts at the clkb edge at 0.4375 us. Nothing before it is measured, and the bootstrap capacitors
* charge within 10 ns of the supply in hold, so a longer hold only costs run time.
vbitclock clkb 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
vframeclock clks 0 pulse(0 {vdd} 0.375u 100p 100p 0.9999u 2u)
vreset rst_n 0 pwl(0 0 0.21u 0 0.2101u {vdd})

* Input
vsourcep sourcep 0 {vcm+level/2}
vsourcen sourcen 0 {vcm-level/2}
rsourcep sourcep vinp 1k
rsourcen sourcen vinn 1k

* Converter and its logic
* trim arrays at code zero
xadc vinp vinn ref trk drive cmpclk
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp vdd 0 glosar_adc
* The routed netlist orders its ports by name, with the supplies last
xsar clkb clks cmp cmpclk
+ dn0 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dp0 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ drive dvalid rst_n trk 0 vdd glosar_sar

* Output code, read from dout
.include code_readout.spice

.save i(vsupplymeter) i(vreferencemeter) v(code)
* A 1 ns step limit holds in the idle parts too. Steps of 10 ns skipped the tail of the sampler's gate
* discharge at the start of hold and read the frame's current up to 3.5% low.
.tran 1n 2.45u

* Average over the frame from cycle 0 to the next frame's cycle 0
.meas tran supply_amps avg i(vsupplymeter) from=0.4375u to=2.4375u
.meas tran reference_amps avg i(vreferencemeter) from=0.4375u to=2.4375u
.meas tran code find v(code) at=2.375u
.meas tran supply_ua param='supply_amps*1e6'
.meas tran reference_ua param='reference_amps*1e6'
.meas tran total_ua param='(supply_amps+reference_amps)*1e6'

.end
