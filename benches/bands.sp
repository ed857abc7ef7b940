* bands: frequency, KV and amplitude of all 16 bands over VTUNE
* ---------------------------------------------------------------------------
* bands.sp  Sixteen bands, VTUNE stepped 0.2 to 1.4 V
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param bit0=0 bit1=0 bit2=0 bit3=0
.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vcode0  code_in0 0 {vdd*(1-bit0)}
vcode1  code_in1 0 {vdd*(1-bit1)}
vcode2  code_in2 0 {vdd*(1-bit2)}
vcode3  code_in3 0 {vdd*(1-bit3)}
vpd     pd_in    0 {vdd}

* First plateau is long enough for the bias and the oscillation to start.
* Each later plateau is 30 ns, so the varactor gates settle over about ten
* time constants before the last 12 ns are measured.
vtune   vtune_source 0 pwl(
+   0n 0.2   60n 0.2
+   61n 0.4  90n 0.4
+   91n 0.6  120n 0.6
+   121n 0.8 150n 0.8
+   151n 1.0 180n 1.0
+   181n 1.2 210n 1.2
+   211n 1.4 240n 1.4)

.save v(tankp) v(tankn) v(vtune_source)
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  let bit = floor(code/8)
  alterparam bit3 = $&bit
  let bit = floor(code/4) % 2
  alterparam bit2 = $&bit
  let bit = floor(code/2) % 2
  alterparam bit1 = $&bit
  let bit = code % 2
  alterparam bit0 = $&bit
  reset
  tran 5p 240n 0 10p
  if code < 10
    set file = bands_code0{$&code}.dat
  else
    set file = bands_code{$&code}.dat
  end
  wrdata $file v(tankp) v(tankn) v(vtune_source)
  destroy all
  let code = code + 1
end
.endc
.end
