* noise: Leeson estimate of phase noise at 1 MHz from 2.5 GHz
* ---------------------------------------------------------------------------
* noise.sp  Tank noise, loss and amplitude for the Leeson estimate
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

* Code 0111, the middle of the range near 2.5 GHz.
vcode0  code_in0 0 0
vcode1  code_in1 0 0
vcode2  code_in2 0 0
vcode3  code_in3 0 {vdd}
vpd     pd_in    0 {vdd}
vtune   vtune_source 0 {vdd/2}

itest   tankn tankp dc 0 ac 1

* ngspice has no periodic noise analysis, so the estimate takes the noise
* current density across the tank from .noise at the balanced operating
* point, the tank loss from the admittance with the tail stopped, and the
* amplitude from a transient. The result is an estimate, not a simulation
* of the oscillator's phase noise.
.control
ac lin 401 1.8g 3.2g
let y = 1/(v(tankp) - v(tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac f_resonance when susceptance=0
set resonance = $&f_resonance

noise v(tankp,tankn) itest lin 1 $resonance $resonance
setplot noise1
let input_power = inoise_spectrum^2
set inoise = $&input_power

alter iref dc = 0
ac lin 401 1.8g 3.2g
let y = 1/(v(tankp) - v(tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac g_loss find conductance at=$resonance
let rp = 1/g_loss
let q = rp/(2*pi*$resonance*2e-9)
set rp_ohm = $&rp
set q_tank = $&q

alter iref dc = 50u
tran 5p 80n 0 7p
let difference = v(tankp) - v(tankn)
meas tran swing pp difference from=60n to=80n
let amplitude = swing/2

echo "q_tank $q_tank" > noise.txt
echo "amplitude_v $&amplitude" >> noise.txt
echo "f0_hz $resonance" >> noise.txt
echo "inoise_a2_per_hz $inoise" >> noise.txt
echo "rp_ohm $rp_ohm" >> noise.txt
.endc
.end
