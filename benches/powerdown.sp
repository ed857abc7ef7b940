* powerdown: supply and reference current in power-down
* ---------------------------------------------------------------------------
* powerdown.sp  Power-down current at the band ends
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
vtune   vtune_source 0 {vdd/2}

* Running first, then power-down from 40 ns. The operating point is not
* trusted for a latch-free idle current, so it is taken from the transient
* after 160 ns in power-down.
vpd     pd_in 0 pwl(0n {vdd}  39.9n {vdd}  40.1n 0)

.save i(vdd) i(vibias)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
.option method=trap maxord=2 reltol=1e-3 klu

.control
tran 5p 240n 0 7p
meas tran supply avg i(vdd) from=200n to=240n
meas tran reference avg i(vibias) from=200n to=240n
let standby = (reference - supply)*1e6
echo "current_ua = $&standby"
destroy all

alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 240n 0 7p
meas tran supply avg i(vdd) from=200n to=240n
meas tran reference avg i(vibias) from=200n to=240n
let standby = (reference - supply)*1e6
echo "current_ua = $&standby"
.endc
.end
