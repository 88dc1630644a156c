DAC bit weights, one side
.include ../cells/glosar_cdac.spice
.include ../cells/glosar_bootswitch.spice

.param vdd=1.8
.param vref=1.2
.param dvcm=0

* Supplies
vdd vdd 0 {vdd}
vref_bench vref 0 {vref}

* Step each switched half's control in turn and leave it high
* Control k rises at 60 ns + k * 80 ns over 5 ns, LSB unit first, then H1 to H8 and L1 to L8.
vlow low 0 0
vhigh high 0 {vdd}
vctl_lsb ctl_lsb 0 pwl(0 0 60n 0 65n {vdd})
vctl_h1 ctl_h1 0 pwl(0 0 140n 0 145n {vdd})
vctl_h2 ctl_h2 0 pwl(0 0 220n 0 225n {vdd})
vctl_h3 ctl_h3 0 pwl(0 0 300n 0 305n {vdd})
vctl_h4 ctl_h4 0 pwl(0 0 380n 0 385n {vdd})
vctl_h5 ctl_h5 0 pwl(0 0 460n 0 465n {vdd})
vctl_h6 ctl_h6 0 pwl(0 0 540n 0 545n {vdd})
vctl_h7 ctl_h7 0 pwl(0 0 620n 0 625n {vdd})
vctl_h8 ctl_h8 0 pwl(0 0 700n 0 705n {vdd})
vctl_l1 ctl_l1 0 pwl(0 0 780n 0 785n {vdd})
vctl_l2 ctl_l2 0 pwl(0 0 860n 0 865n {vdd})
vctl_l3 ctl_l3 0 pwl(0 0 940n 0 945n {vdd})
vctl_l4 ctl_l4 0 pwl(0 0 1020n 0 1025n {vdd})
vctl_l5 ctl_l5 0 pwl(0 0 1100n 0 1105n {vdd})
vctl_l6 ctl_l6 0 pwl(0 0 1180n 0 1185n {vdd})
vctl_l7 ctl_l7 0 pwl(0 0 1260n 0 1265n {vdd})
vctl_l8 ctl_l8 0 pwl(0 0 1340n 0 1345n {vdd})

* Hold the top plate with a bench source, and the sampler in hold with no voltage across it
vtop top 0 0.6
vinput input 0 0.6
xswitch input top low vdd 0 glosar_bootswitch

* Enable the H5 and H6 drivers with drive held high
xdac top input ctl_l8 ctl_l7 ctl_l6 ctl_l5 ctl_l4 ctl_l3 ctl_l2 ctl_l1
+ ctl_h8 ctl_h7 ctl_h6 ctl_h5 ctl_h4 ctl_h3 ctl_h2 ctl_h1 ctl_lsb
+ low high vref vdd 0 glosar_cdac

* Integrate the top source's current on a 1 pF meter, 1 V for 1 pC
* ngspice takes backward-Euler steps at breakpoints and wherever it lowers the order, and a
* trapezoidal sum of the saved current then missed the nominal weights by up to 0.2 unit. The
* meter is stepped by the same formula as the array, so its charge stays exact. The operating
* point starts the meter at the leakage times 10 Tohm, so a steady leakage is not counted.
fmeter 0 meter vtop 1
cmeter meter 0 1p
rmeter meter 0 10t

.save v(meter)
.tran 0.1n 1420n

* Read the meter 10 ns before each step, where the last one has settled
.meas tran meter_start find v(meter) at=50n
.meas tran meter_lsb find v(meter) at=130n
.meas tran meter_h1 find v(meter) at=210n
.meas tran meter_h2 find v(meter) at=290n
.meas tran meter_h3 find v(meter) at=370n
.meas tran meter_h4 find v(meter) at=450n
.meas tran meter_h5 find v(meter) at=530n
.meas tran meter_h6 find v(meter) at=610n
.meas tran meter_h7 find v(meter) at=690n
.meas tran meter_h8 find v(meter) at=770n
.meas tran meter_l1 find v(meter) at=850n
.meas tran meter_l2 find v(meter) at=930n
.meas tran meter_l3 find v(meter) at=1010n
.meas tran meter_l4 find v(meter) at=1090n
.meas tran meter_l5 find v(meter) at=1170n
.meas tran meter_l6 find v(meter) at=1250n
.meas tran meter_l7 find v(meter) at=1330n
.meas tran meter_l8 find v(meter) at=1410n
.meas tran charge_pc param='meter_l8 - meter_start'

* Weights in units of the mean unit, over the 511 switched units
.meas tran weight_lsb param='(meter_lsb - meter_start) / charge_pc * 511'
.meas tran weight_h1 param='(meter_h1 - meter_lsb) / charge_pc * 511'
.meas tran weight_h2 param='(meter_h2 - meter_h1) / charge_pc * 511'
.meas tran weight_h3 param='(meter_h3 - meter_h2) / charge_pc * 511'
.meas tran weight_h4 param='(meter_h4 - meter_h3) / charge_pc * 511'
.meas tran weight_h5 param='(meter_h5 - meter_h4) / charge_pc * 511'
.meas tran weight_h6 param='(meter_h6 - meter_h5) / charge_pc * 511'
.meas tran weight_h7 param='(meter_h7 - meter_h6) / charge_pc * 511'
.meas tran weight_h8 param='(meter_h8 - meter_h7) / charge_pc * 511'
.meas tran weight_l1 param='(meter_l1 - meter_h8) / charge_pc * 511'
.meas tran weight_l2 param='(meter_l2 - meter_l1) / charge_pc * 511'
.meas tran weight_l3 param='(meter_l3 - meter_l2) / charge_pc * 511'
.meas tran weight_l4 param='(meter_l4 - meter_l3) / charge_pc * 511'
.meas tran weight_l5 param='(meter_l5 - meter_l4) / charge_pc * 511'
.meas tran weight_l6 param='(meter_l6 - meter_l5) / charge_pc * 511'
.meas tran weight_l7 param='(meter_l7 - meter_l6) / charge_pc * 511'
.meas tran weight_l8 param='(meter_l8 - meter_l7) / charge_pc * 511'

* Mid-scale step from code 511 to 512
.meas tran mid_dnl_signed_lsb param='weight_h8 + weight_l8 - (weight_lsb + weight_h1 + weight_l1 + weight_h2 + weight_l2 + weight_h3 + weight_l3 + weight_h4 + weight_l4 + weight_h5 + weight_l5 + weight_h6 + weight_l6 + weight_h7 + weight_l7) - 1'
.meas tran mid_dnl_lsb param='abs(mid_dnl_signed_lsb)'

* Mean unit in fF
.meas tran unit_ff param='charge_pc * 1000 / 511 / vref'
.end
