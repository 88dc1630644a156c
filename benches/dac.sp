DAC capacitance, parasitic, noise and settling, one side

* supplies
vdd vdd 0 {vdd}
vref_bench vref_source 0 {vref}
rref vref_source vref 10
cref vref 0 100n

* controls
* All plates rise at 100 ns for the unit charge, then return to the track state at 1.3 us.
* H8 rises into the floating top plate at 2 us, as at the start of conversion.
vhigh high 0 {vdd}
vlow low 0 0
vplates plates 0 pwl(0 0 100n 0 100.1n {vdd})
vlow_halves low_halves 0 pwl(0 0 100n 0 100.1n {vdd} 1.3u {vdd} 1.3001u 0)
vmsb msb 0 pwl(0 0 100n 0 100.1n {vdd} 1.3u {vdd} 1.3001u 0 2u 0 2.0001u {vdd})

* top plate held by a bench source until 1.5 us, stepped by 100 mV at 700 ns
vtop top_source 0 pwl(0 0.6 700n 0.6 701n 0.7 1.2u 0.7 1.201u 0.6)
vhold hold 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
shold top top_source hold 0 bench_switch
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* sampler in hold and comparator input on the top plate
vinput input 0 0.6
xswitch input top low vdd 0 glosar_bootswitch
* comparator input, estimate
ccomparator top 0 20f

* trim array at code zero, its bridge reset before the first measure
vtrim_trk trim_trk 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xtrim top low low low low low low low trim_trk vref vdd 0 glosar_trimdac

xdac top input low_halves low_halves low_halves low_halves low_halves low_halves low_halves low_halves
+ msb plates plates plates plates plates plates plates plates
+ low high vref vdd 0 glosar_cdac

* temperature for kT/C
btemperature temperature 0 v=temper

.save v(top) v(vref) v(temperature) i(vtop)
.tran 0.2n 2.4u

* unit charge: 511 switched units, the dummy stays at ground
.meas tran unit_charge integ i(vtop) from=90n to=650n
.meas tran vref_pin find v(vref) at=650n
.meas tran cdac_pf param='unit_charge/vref_pin*512/511*1e12'

* top-plate total from a 100 mV step with every bottom plate held
* The padding units and the trim array never switch, so cpar counts them with the switch, wires and comparator stand-in.
.meas tran step_charge integ i(vtop) from=690n to=1.15u
.meas tran ctotal_pf param='-step_charge/0.1*1e12'
.meas tran cpar_ff param='(ctotal_pf-cdac_pf)*1000'
.meas tran cpar_units param='(ctotal_pf-cdac_pf)/cdac_pf*512'

* unit sigma computed from the kit's matching coefficient at this corner's drawn-plus-grown side, not drawn from Monte Carlo
.meas tran unit_sigma_pct param='sw_mm_cmim/(1.2+sw_cap_mim_dw*1e6)*100'

* differential kT/C, both sides
.meas tran temperature_c find v(temperature) at=10n
.meas tran ktc_uv param='sqrt(2*1.380649e-23*(temperature_c+273.15)/(cdac_pf*1e-12))*1e6'

* H8 settling into the floating top plate, 50 ns after the edge, against 400 ns after
.meas tran top_10ns find v(top) at=2.01u
.meas tran top_50ns find v(top) at=2.05u
.meas tran top_final find v(top) at=2.4u
.meas tran settle_10ns_lsb param='abs(top_10ns-top_final)/2.34e-3'
.meas tran settle_lsb param='abs(top_50ns-top_final)/2.34e-3'
.end
