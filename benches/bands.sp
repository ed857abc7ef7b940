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

* The first plateau is long enough for the bias and the oscillation to start.
* Each later plateau is 26 ns, so the varactor gates settle over three time
* constants before the last 10 ns are measured.
vtune   vtune_source 0 pwl(
+   0n 0.2   40n 0.2
+   41n 0.4  66n 0.4
+   67n 0.6  92n 0.6
+   93n 0.8  118n 0.8
+   119n 1.0 144n 1.0
+   145n 1.2 170n 1.2
+   171n 1.4 196n 1.4)

.save v(tankp) v(tankn) v(vtune_source)
+     v(xvco.lvl0) v(xvco.lvl1) v(xvco.lvl2) v(xvco.lvl3)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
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
  tran 5p 196n 0 7p
  if code < 10
    set file = bands_code0{$&code}.dat
  else
    set file = bands_code{$&code}.dat
  end
  wrdata $file v(tankp) v(tankn) v(vtune_source)

  * Second-harmonic ripple on the slice levels, each printed
  meas tran ripple0 pp v(xvco.lvl0) from=176n to=196n
  meas tran ripple1 pp v(xvco.lvl1) from=176n to=196n
  meas tran ripple2 pp v(xvco.lvl2) from=176n to=196n
  meas tran ripple3 pp v(xvco.lvl3) from=176n to=196n
  let ripple = 1e3*ripple0
  echo "level_ripple_mv = $&ripple"
  let ripple = 1e3*ripple1
  echo "level_ripple_mv = $&ripple"
  let ripple = 1e3*ripple2
  echo "level_ripple_mv = $&ripple"
  let ripple = 1e3*ripple3
  echo "level_ripple_mv = $&ripple"
  destroy all
  let code = code + 1
end
.endc
.end
