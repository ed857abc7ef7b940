* wake_pulse: release after a short power-down from a settled oscillation
* ---------------------------------------------------------------------------
* wake_pulse.sp  Wake-up after a power-down pulse, code held
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

* bits = 0 runs code 0000 and bits = 1 code 1111
.param bits     = 0
.param pulse_ns = 10
.param pd_rise  = 60n

* A kick starts the tank from the operating point, so that it has settled
* well before pd rises. The noise source then restarts it after pulses that
* outlast the tank's ringing.
.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}
ikick   tankp tankn pwl(0 0  0.2n 0  0.22n 3m  0.6n 3m  0.62n 0)

vcode0  code_in0 0 {vdd*(1-bits)}
vcode1  code_in1 0 {vdd*(1-bits)}
vcode2  code_in2 0 {vdd*(1-bits)}
vcode3  code_in3 0 {vdd*(1-bits)}
vtune   vtune_source 0 {vdd/2}
vpd     pd_in 0 pwl(0 {vdd}  {pd_rise-0.1n} {vdd}  {pd_rise+0.1n} 0
+                   {pd_rise+pulse_ns*1n-0.1n} 0  {pd_rise+pulse_ns*1n+0.1n} {vdd})

.save v(tankp) v(tankn) v(pd)
* The frequency is compared with its own value 500 ns after the release, so
* the integration error of the 14 ps step (about 0.4% slow) cancels.
.option method=trap maxord=2 reltol=1e-3 klu
.tran 5p {pd_rise+pulse_ns*1n+500n} 0 14p

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake_pulse.dat v(tankp) v(tankn) v(pd)
.endc
.end
