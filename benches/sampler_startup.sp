Sampler start-up and hold droop

* supplies, ramped from zero
vdd vdd 0 pwl(0 0 200n {vdd})
vref_bench vref_source 0 pwl(0 0 200n {vref})
rref vref_source vref 10
cref vref 0 100n

* track, held low by reset until 1.2 us, then five track phases of 500 ns
vtrk trk 0 pwl(0 0 1.2u 0 1.2001u {vdd} 1.7u {vdd} 1.7001u 0
+ 3.2u 0 3.2001u {vdd} 3.7u {vdd} 3.7001u 0
+ 5.2u 0 5.2001u {vdd} 5.7u {vdd} 5.7001u 0
+ 7.2u 0 7.2001u {vdd} 7.7u {vdd} 7.7001u 0
+ 9.2u 0 9.2001u {vdd} 9.7u {vdd} 9.7001u 0)

* input at full scale, stepped to 0 V 10 ns after the fifth sampling instant
vsource source 0 pwl(0 1.2 9.71u 1.2 9.711u 0)
rsource source vin 1k

* controls at their track levels
vhigh high 0 {vdd}
vlow low 0 0

xswitch vin top trk vdd 0 glosar_bootswitch
* second switch with 10 mV forced across it at the top of the input range
vron_in ron_in 0 1.2
vron_out ron_out 0 1.21
xron ron_in ron_out trk vdd 0 glosar_bootswitch

xdac top vin low low low low low low low low low high high high high high high high high
+ trk low vref vdd 0 glosar_cdac

.save v(vin) v(top) v(xswitch.gate) i(vron_out)
.tran 1n 11.25u

* boost 400 ns into each track phase, 100 ns before the sampling instant
.meas tran boost_first find par('v(xswitch.gate)-v(vin)') at=1.6u
.meas tran boost_v find par('v(xswitch.gate)-v(vin)') at=9.6u
.meas tran boost_ratio param='boost_first/boost_v'

* hold droop over 1.5 us from 10 ns after the step at vin
.meas tran hold_start find v(top) at=9.72u
.meas tran hold_end find v(top) at=11.22u
.meas tran droop_mv param='(hold_start-hold_end)*1000'
.meas tran track_error_mv find par('(v(vin)-v(top))*1000') at=9.69u

* on-resistance at vin = 1.2 V, fifth track phase
* Average the current over 100 ns, because trapezoidal ringing puts microamps on a single point.
.meas tran ron_current avg i(vron_out) from=9.5u to=9.6u
.meas tran ron_ohm param='-0.01/ron_current'
.end
