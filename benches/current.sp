* current: active supply current, oscillating, at the band ends
* ---------------------------------------------------------------------------
* current.sp  Active current of the macro
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param bit0=0 bit1=0 bit2=0 bit3=0
.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

vcode0  code_in0 0 {vdd*(1-bit0)}
vcode1  code_in1 0 {vdd*(1-bit1)}
vcode2  code_in2 0 {vdd*(1-bit2)}
vcode3  code_in3 0 {vdd*(1-bit3)}
vpd     pd_in    0 {vdd}
vtune   vtune_source 0 {vdd/2}

.save i(vdd) i(vibias) v(tankp) v(tankn)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
.option method=trap maxord=2 reltol=1e-3 klu

* Supply current plus the reference current into ibias, averaged over
* 20 ns once the amplitude has settled. Each code prints its own value.
.control
tran 5p 80n 0 7p
meas tran supply avg i(vdd) from=60n to=80n
meas tran reference avg i(vibias) from=60n to=80n
meas tran swing pp v(tankp) from=60n to=80n
let active = (reference - supply)*1e3
echo "active_ma = $&active"
echo "swing_code00_v = $&swing"
destroy all

alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 80n 0 7p
meas tran supply avg i(vdd) from=60n to=80n
meas tran reference avg i(vibias) from=60n to=80n
meas tran swing pp v(tankp) from=60n to=80n
let active = (reference - supply)*1e3
echo "active_ma = $&active"
echo "swing_code15_v = $&swing"
.endc
.end
