made-up comparator_speed run deck with a trimmed core
* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param dvcm=0.1
.include cells.spice
.param dvcm=0
.csparam vhalf={vdd/2}
.csparam supply={vdd}
vdd_cmp vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)
xdut inp inn cmp cmpb clk
+ vdd 0 vdd 0 glosar_comparator
.save v(clk) i(vdd_cmp)
.tran 10p 260n
.control
run
meas tran t_pos trig v(clk) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1
meas tran charge_pos integ i(vdd_cmp) from=9.95n to=134.95n
let energy = -charge_pos * supply * 1e15
echo "energy_fj = $&energy"
.endc
.param dvcm=0.1
.end
