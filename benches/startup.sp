* startup: small-signal loop gain of the core against the tank, lowest band
* ---------------------------------------------------------------------------
* startup.sp  Negative conductance over tank loss
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param noise_density = 0
.param noise_step    = 100p
.param noise_sigma   = 0

vcode0  code_in0 0 0
vcode1  code_in1 0 0
vcode2  code_in2 0 0
vcode3  code_in3 0 0
vpd     pd_in    0 {vdd}
vtune   vtune_source 0 {vdd/2}

* Test current across the tank, into tankp.
itest   tankn tankp dc 0 ac 1

* The tank admittance y is taken twice at the same code: with the tail
* running, y = G_loss - G_core, and with the reference current removed,
* which stops the tail, y = G_loss. Every load on the tank (coil, array,
* varactors, buffer, pair junctions) is in G_loss. The loop gain at the
* running resonance is then G_core / G_loss.
.control
ac lin 401 1.8g 3.2g
let y = 1/(v(tankp) - v(tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac f_resonance when susceptance=0
meas ac g_running find conductance at=f_resonance
set resonance = $&f_resonance
set running = $&g_running

alter iref dc = 0
ac lin 401 1.8g 3.2g
let y = 1/(v(tankp) - v(tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac g_loss find conductance at=$resonance
let gain = (g_loss - $running)/g_loss
let resonance_ghz = $resonance/1e9
let loss_ms = g_loss*1e3
echo "gain_margin = $&gain"
echo "resonance_ghz = $&resonance_ghz"
echo "loss_ms = $&loss_ms"
.endc
.end
