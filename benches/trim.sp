glosar offset trim on the comparator
.include ../cells/glosar_comparator.spice
.include ../cells/glosar_trimdac.spice

.param dvcm=0
.csparam vcm={0.94+dvcm}
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* Supplies
vdd_cmp vdd 0 {vdd}
vref_bench vref 0 {vref}

* Drive the inputs as the DAC does
vinp inp_src 0 dc {0.94+dvcm}
vinn inn_src 0 dc {0.94+dvcm}
* The array couples each source onto a floating top plate, so kickback and the trim's charge stay on the plate.
* The 1 Gohm resistors only define the operating point.
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Release the bridge nodes, then raise the code's groups
* trk is high through the operating point, so each transient starts from reset bridge nodes.
* The controls rise 4 ns after trk falls, as the code follows the sampling instant in a frame.
vtrk trk 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vtp6 tp6 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp5 tp5 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp4 tp4 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp3 tp3 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp2 tp2 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp1 tp1 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp0 tp0 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn6 tn6 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn5 tn5 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn4 tn4 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn3 tn3 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn2 tn2 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn1 tn1 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn0 tn0 0 pulse(0 0 8n 100p 100p 1u 2u)

* Trim arrays on the two top plates
xtrimp inp tp6 tp5 tp4 tp3 tp2 tp1 tp0 trk vref vdd 0 glosar_trimdac
xtrimn inn tn6 tn5 tn4 tn3 tn2 tn1 tn0 trk vref vdd 0 glosar_trimdac

* Meter the trim's own charge on a third array, its top plate held near the comparator's common mode
* Each of its groups follows whichever side's control is raised, so it reads the magnitude of every code.
bmeter6 meter6 0 v=max(v(tp6), v(tn6))
bmeter5 meter5 0 v=max(v(tp5), v(tn5))
bmeter4 meter4 0 v=max(v(tp4), v(tn4))
bmeter3 meter3 0 v=max(v(tp3), v(tn3))
bmeter2 meter2 0 v=max(v(tp2), v(tn2))
bmeter1 meter1 0 v=max(v(tp1), v(tn1))
bmeter0 meter0 0 v=max(v(tp0), v(tn0))
vtop_meter top_meter 0 0.93
xtrim_meter top_meter meter6 meter5 meter4 meter3 meter2 meter1 meter0 trk vref vdd 0 glosar_trimdac

* Integrate the held top plate's current on a 1 pF meter, 1 V for 1 pC, as the DAC weights deck does
fmeter 0 meter vtop_meter 1
cmeter meter 0 1p
rmeter meter 0 10t

* Clock at 8 MHz, two evaluations a transient, the first 12 ns after the controls
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)

xdut inp inn cmp cmpb clk vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

.save v(cmp) v(meter)

.control
set num_threads=1

* Find the trip point at each code, sign 0 first, the code changed between transients
foreach code 0 64 63 127 -64 -63 -127
  let code_value = $code
  let magnitude = abs(code_value)
  if code_value lt 0
    set label = n$&magnitude
  else
    set label = p$&magnitude
  end

  * Set each group's control on the code's side, MSB first
  let bit = 6
  let weight = 64
  while bit gt -1
    let raised = floor(magnitude / weight) - 2 * floor(magnitude / weight / 2)
    let level_p = raised * supply * (code_value gt 0)
    let level_n = raised * supply * (code_value lt 0)
    alter vtp$&bit pulse = [ 0 $&level_p 8n 100p 100p 1u 2u ]
    alter vtn$&bit pulse = [ 0 $&level_n 8n 100p 100p 1u 2u ]
    let bit = bit - 1
    let weight = weight / 2
  end

  * Open the window in which the trip point is sought
  * Sign 0 raises topp, so its trip point falls. At 64 the window spans 36 mV on that side and 4 mV on the other,
  * to catch a trim that moves the wrong way. At 63 and 127 it spans 1 mV either side of the move at 64 scaled
  * by the code, about four steps, so a trip point outside it is a ratio error far beyond the row.
  let steps = 12
  if magnitude eq 0
    let low = -0.02
    let high = 0.02
  else
    if magnitude eq 64
      let low = trip_p0 - 0.036 * (code_value gt 0) - 0.004 * (code_value lt 0)
      let high = trip_p0 + 0.004 * (code_value gt 0) + 0.036 * (code_value lt 0)
    else
      let predicted = trip_p0 + move_at_64 * magnitude / 64
      let low = predicted - 0.001
      let high = predicted + 0.001
      let steps = 9
    end
  end
  let window_low = low
  let window_high = high

  * Bisect the differential input, reading the second decision of each transient
  * 20 ps steps give the same trip points. Steps allowed to grow to 1 ns between edges moved those at codes 63 and 64 by 0.16 mV, so the step stays at 50 ps.
  let step = 0
  while step lt steps
    let middle = (low + high) / 2
    let vp = vcm + middle / 2
    let vn = vcm - middle / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p 203n
    meas tran cmp_second find v(cmp) at=198n
    meas tran meter_start find v(meter) at=6n
    meas tran meter_end find v(meter) at=140n
    let decided = cmp_second gt vhalf
    let charge = meter_end - meter_start
    set decided_high = $&decided
    set trim_charge = $&charge
    setplot const
    if $decided_high gt 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

  * Keep the trip point and the trim's charge at this code
  let trip_$label = (low + high) / 2
  if magnitude eq 64
    let move_at_64 = (low + high) / 2 - trip_p0
  end
  let charge_$label = $trim_charge
  let trip_mv = (low + high) / 2 * 1000
  let charge_fc = $trim_charge * 1e3
  echo "code $code: trip point $&trip_mv mV, trim charge $&charge_fc fC"
  if low eq window_low
    echo "code $code: trip point below its window"
    set outside = 1
  end
  if high eq window_high
    echo "code $code: trip point above its window"
    set outside = 1
  end
end

* Print the trip points in mV
let trip_mv = trip_p0 * 1000
echo "trip_mv_0 = $&trip_mv"
let trip_mv = trip_p63 * 1000
echo "trip_mv_p63 = $&trip_mv"
let trip_mv = trip_p64 * 1000
echo "trip_mv_p64 = $&trip_mv"
let trip_mv = trip_p127 * 1000
echo "trip_mv_p127 = $&trip_mv"
let trip_mv = trip_n63 * 1000
echo "trip_mv_n63 = $&trip_mv"
let trip_mv = trip_n64 * 1000
echo "trip_mv_n64 = $&trip_mv"
let trip_mv = trip_n127 * 1000
echo "trip_mv_n127 = $&trip_mv"

* Print the moves from code zero in mV
let move_p63 = (trip_p63 - trip_p0) * 1000
let move_p64 = (trip_p64 - trip_p0) * 1000
let move_p127 = (trip_p127 - trip_p0) * 1000
let move_n63 = (trip_n63 - trip_p0) * 1000
let move_n64 = (trip_n64 - trip_p0) * 1000
let move_n127 = (trip_n127 - trip_p0) * 1000
echo "move_mv_p63 = $&move_p63"
echo "move_mv_p64 = $&move_p64"
echo "move_mv_p127 = $&move_p127"
echo "move_mv_n63 = $&move_n63"
echo "move_mv_n64 = $&move_n64"
echo "move_mv_n127 = $&move_n127"

* Compare the ratios of the moves with those of the trim's charge, side by side
let move_ratio_p = move_p127 / move_p64
let move_ratio_n = move_n127 / move_n64
let charge_ratio_p = charge_p127 / charge_p64
let charge_ratio_n = charge_n127 / charge_n64
let move_step_p = (move_p64 - move_p63) / (move_p64 / 64)
let move_step_n = (move_n64 - move_n63) / (move_n64 / 64)
let charge_step_p = (charge_p64 - charge_p63) / (charge_p64 / 64)
let charge_step_n = (charge_n64 - charge_n63) / (charge_n64 / 64)
echo "move_ratio_127_64_p = $&move_ratio_p"
echo "charge_ratio_127_64_p = $&charge_ratio_p"
echo "move_ratio_127_64_n = $&move_ratio_n"
echo "charge_ratio_127_64_n = $&charge_ratio_n"
echo "move_step_63_64_p = $&move_step_p"
echo "charge_step_63_64_p = $&charge_step_p"
echo "move_step_63_64_n = $&move_step_n"
echo "charge_step_63_64_n = $&charge_step_n"

* Take the larger error over both sides, in steps
let error_ratio_p = abs(move_ratio_p - charge_ratio_p) * 64
let error_ratio_n = abs(move_ratio_n - charge_ratio_n) * 64
let error_step_p = abs(move_step_p - charge_step_p)
let error_step_n = abs(move_step_n - charge_step_n)
let ratio_err = error_ratio_p
if error_ratio_n gt ratio_err
  let ratio_err = error_ratio_n
end
if error_step_p gt ratio_err
  let ratio_err = error_step_p
end
if error_step_n gt ratio_err
  let ratio_err = error_step_n
end

* A trip point outside its window is no measurement, so the figure is left out and the row fails.
if $?outside
  echo "ratio_err_steps not printed: a trip point lies outside its window"
else
  echo "ratio_err_steps = $&ratio_err"
end
.endc
.end
