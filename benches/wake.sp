* wake: power-down release to settled amplitude and frequency
* ---------------------------------------------------------------------------
* wake.sp  Wake-up at the band ends, code held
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

* Held in power-down from the operating point, released at 20 ns.
vpd     pd_in 0 pwl(0n 0  19.9n 0  20.1n {vdd})

.save v(tankp) v(tankn) v(pd)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames

* code 0000
tran 5p 520n 0 7p
wrdata wake_code00.dat v(tankp) v(tankn) v(pd)
destroy all

* code 1111
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 520n 0 7p
wrdata wake_code15.dat v(tankp) v(tankn) v(pd)
.endc
.end
