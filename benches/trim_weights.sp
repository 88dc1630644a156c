Offset trim weights, one side
.include ../cells/glosar_trimdac.spice
.include ../cells/glosar_cdac.spice
.include ../cells/glosar_bootswitch.spice

.param vdd=1.8
.param vref=1.2
.param vcm_cmp=0.93

* supplies
vdd vdd 0 {vdd}
vref_bench vref 0 {vref}

* controls
* The bridge is reset until 40 ns. Trim control k rises at 100 ns + k * 80 ns and stays high,
* the DAC's LSB unit rises at 660 ns, and the top plate steps by 100 mV at 760 ns.
vlow low 0 0
vhigh high 0 {vdd}
vtrk trk 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vctl0 ctl0 0 pwl(0 0 100n 0 105n {vdd})
vctl1 ctl1 0 pwl(0 0 180n 0 185n {vdd})
vctl2 ctl2 0 pwl(0 0 260n 0 265n {vdd})
vctl3 ctl3 0 pwl(0 0 340n 0 345n {vdd})
vctl4 ctl4 0 pwl(0 0 420n 0 425n {vdd})
vctl5 ctl5 0 pwl(0 0 500n 0 505n {vdd})
vctl6 ctl6 0 pwl(0 0 580n 0 585n {vdd})
vctl_lsb ctl_lsb 0 pwl(0 0 660n 0 665n {vdd})

* Hold the top plate at the comparator's common mode, and the sampler in hold with no voltage across it
vtop top 0 pwl(0 {vcm_cmp} 760n {vcm_cmp} 761n {vcm_cmp+0.1})
vinput input 0 {vcm_cmp}
xswitch input top low vdd 0 glosar_bootswitch
* comparator input, estimate
ccomparator top 0 20f

* DAC in hold with drive high, so the H5 and H6 halves are driven
xdac top input low low low low low low low low
+ low low low low low low low low ctl_lsb
+ low high vref vdd 0 glosar_cdac

* trim array behind its own meter source
vtrim top trim_top 0
xtrim trim_top ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 trk vref vdd 0 glosar_trimdac

* Integrate the top source's current and the trim branch's current on 1 pF meters, 1 V for 1 pC
* The meters are stepped by the same formula as the arrays, so their charge stays exact, and
* the operating point starts each at its leakage times 10 Tohm, so a steady leakage is not counted.
fmeter 0 meter vtop 1
cmeter meter 0 1p
rmeter meter 0 10t
fmeter_trim 0 meter_trim vtrim 1
cmeter_trim meter_trim 0 1p
rmeter_trim meter_trim 0 10t

.save v(meter) v(meter_trim)
.tran 0.1n 850n

* read the meters 10 ns before each step
.meas tran meter_start find v(meter) at=90n
.meas tran meter_0 find v(meter) at=170n
.meas tran meter_1 find v(meter) at=250n
.meas tran meter_2 find v(meter) at=330n
.meas tran meter_3 find v(meter) at=410n
.meas tran meter_4 find v(meter) at=490n
.meas tran meter_5 find v(meter) at=570n
.meas tran meter_6 find v(meter) at=650n
.meas tran meter_lsb find v(meter) at=750n
.meas tran meter_top find v(meter) at=840n
.meas tran meter_trim_hold find v(meter_trim) at=750n
.meas tran meter_trim_top find v(meter_trim) at=840n

* charge of one DAC unit through its own driver, and the top plate's whole capacitance in hold
.meas tran unit_fc param='(meter_lsb - meter_6) * 1000'
.meas tran ctot_pf param='(meter_lsb - meter_top) / 0.1'
.meas tran unit_mv param='unit_fc / ctot_pf'

* weights in DAC units
.meas tran weight_0 param='(meter_0 - meter_start) * 1000 / unit_fc'
.meas tran weight_1 param='(meter_1 - meter_0) * 1000 / unit_fc'
.meas tran weight_2 param='(meter_2 - meter_1) * 1000 / unit_fc'
.meas tran weight_3 param='(meter_3 - meter_2) * 1000 / unit_fc'
.meas tran weight_4 param='(meter_4 - meter_3) * 1000 / unit_fc'
.meas tran weight_5 param='(meter_5 - meter_4) * 1000 / unit_fc'
.meas tran weight_6 param='(meter_6 - meter_5) * 1000 / unit_fc'

* Step from code c to c + 1 in units, for k the lowest zero bit of c
* Of the 127 steps, 64 are step_0, 32 step_1 and so on down to one step_6, so the median is step_0.
.meas tran step_0 param='weight_0'
.meas tran step_1 param='weight_1 - weight_0'
.meas tran step_2 param='weight_2 - weight_1 - weight_0'
.meas tran step_3 param='weight_3 - weight_2 - weight_1 - weight_0'
.meas tran step_4 param='weight_4 - weight_3 - weight_2 - weight_1 - weight_0'
.meas tran step_5 param='weight_5 - weight_4 - weight_3 - weight_2 - weight_1 - weight_0'
.meas tran step_6 param='weight_6 - weight_5 - weight_4 - weight_3 - weight_2 - weight_1 - weight_0'

* trim figures at this corner's Ctot
.meas tran step_mv param='max(step_0, max(step_1, max(step_2, max(step_3, max(step_4, max(step_5, step_6)))))) * unit_mv'
.meas tran range_mv param='(weight_0 + weight_1 + weight_2 + weight_3 + weight_4 + weight_5 + weight_6) * unit_mv'
.meas tran nonmonotonic param='64 * (step_0 < 0) + 32 * ((step_1 < 0) + (step_1 > 2 * step_0))
+ + 16 * ((step_2 < 0) + (step_2 > 2 * step_0)) + 8 * ((step_3 < 0) + (step_3 > 2 * step_0))
+ + 4 * ((step_4 < 0) + (step_4 > 2 * step_0)) + 2 * ((step_5 < 0) + (step_5 > 2 * step_0))
+ + ((step_6 < 0) + (step_6 > 2 * step_0))'

* Bridge capacitor in units, from the charge ratio r of the whole code and the branch's load L in hold
* The branch is Cb in series with the bridge node's own S, so L = r * S and Cb = r * S / (1 - r).
.meas tran trim_ratio param='(weight_0 + weight_1 + weight_2 + weight_3 + weight_4 + weight_5 + weight_6) / 127'
.meas tran load_units param='(meter_trim_top - meter_trim_hold) / 0.1 * 1000 / (unit_fc / vref)'
.meas tran cb_units param='load_units / (1 - trim_ratio)'
.end
