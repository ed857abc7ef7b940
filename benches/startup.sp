* startup: pair transconductance over every tank loss, lowest band
* ---------------------------------------------------------------------------
* startup.sp  Negative conductance over tank loss at the oscillation frequency
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

vcode0  code_in0 0 0
vcode1  code_in1 0 0
vcode2  code_in2 0 0
vcode3  code_in3 0 0
vpd     pd_in    0 {vdd}
vtune   vtune_source 0 {vdd/2}

* Test current across the tank, into tankp.
itest   tankn tankp dc 0 ac 1

.option method=trap maxord=2 reltol=1e-3 klu

* The running tank admittance y = G_loss - gm/4 holds every load (coil,
* array, varactors, buffer, bias) and the pairs' output conductance in
* G_loss. The pairs' transconductance comes from the operating point of
* the devices that cross-couple the tank (gate on one side, drain on the
* other), found in the expanded netlist. With gm the sum over those devices,
* the differential negative conductance is gm/4 and the whole loss is
* real(y) + gm/4, both read where band 1111 oscillates in a short transient.
.control
listing expand > startup_listing.txt
set terms = ( `python3 $ROOT/measure/post_startup.py` )

* Pair transconductance
op
let gm_pair = 0
foreach term $terms
  let gm_pair = gm_pair + $term
end
set gm_pair = $&gm_pair

* Oscillation frequency over 20 cycles
* Noise alone moves the tank by microvolts, so 0.1 V tells a running tank.
tran 5p 48n 0 7p
let vdiff = v(tankp) - v(tankn)
meas tran swing pp vdiff from=35n to=48n
set swing = $&swing
set f_oscillation = 0
if $swing > 0.1
  meas tran t_first when vdiff=0 rise=1 td=35n
  meas tran t_last when vdiff=0 rise=21 td=35n
  let f_oscillation = 20/(t_last - t_first)
  set f_oscillation = $&f_oscillation
end

* Running tank admittance at that frequency
ac lin 401 1.5g 3.5g
let y = 1/(v(tankp) - v(tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac f_resonance when susceptance=0

* A tank that does not start has no oscillation frequency, so its loss is
* read at the small-signal resonance. The figure then shows how far the
* loop gain falls short, where a missing figure would pass a planted fault.
if $f_oscillation > 0
  set f_read = $f_oscillation
else
  set f_read = $&f_resonance
  echo "note: the tank does not oscillate, so the loss is read at its small-signal resonance"
end
meas ac g_running find conductance at=$f_read

let negative = $gm_pair/4
let loss = g_running + negative
let gain = negative/loss
let oscillation_ghz = $f_oscillation/1e9
let resonance_ghz = f_resonance/1e9
let negative_ms = negative*1e3
let loss_ms = loss*1e3

* A netlist with no cross-coupled pair leaves no figure, and the error voids the run.
if $gm_pair <= 0
  echo "Error: no MOS cross-couples the tank nodes"
  print no_startup_figure
else
  echo "gain_margin = $&gain"
  if $f_oscillation > 0
    echo "oscillation_ghz = $&oscillation_ghz"
  end
  echo "resonance_ghz = $&resonance_ghz"
  echo "negative_ms = $&negative_ms"
  echo "loss_ms = $&loss_ms"
end
.endc
.end
