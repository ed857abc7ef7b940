* bands: frequency, KV and amplitude of all 16 bands over VTUNE
* ---------------------------------------------------------------------------
* bands.sp  Sixteen bands, VTUNE stepped 1.4 down to 0.2 V
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param bit0=0 bit1=0 bit2=0 bit3=0

* The tank is started by a current kick, not by the noise source. The
* noise source's breakpoints every 100 ps cost a third of the time points,
* and the start-up itself is not measured here.
.param noise_step  = 1u
.param noise_sigma = 0
ikick   tankp tankn pwl(0 0  0.2n 0  0.22n 3m  0.6n 3m  0.62n 0)

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vcode0  code_in0 0 {vdd*(1-bit0)}
vcode1  code_in1 0 {vdd*(1-bit1)}
vcode2  code_in2 0 {vdd*(1-bit2)}
vcode3  code_in3 0 {vdd*(1-bit3)}
vpd     pd_in    0 {vdd}

* VTUNE falls in 0.1 V steps, and the post reads the last 11 ns of each
* plateau. A plateau does not settle fully, because the varactor gates follow
* VTUNE with about 10 ns through the 1 kOhm source, and each step also pushes
* the slice levels, which recover more slowly. The readings therefore lag the
* static tuning curve by a few tens of mV. Stepping down puts that lag on the
* safe side: the 1.4 V end is read after the start-up, the 0.2 V end reads
* high, and the top 0.1 V step reads flatter than it is.
vtune   vtune_source 0 pwl(
+       0n 1.4     40n 1.4
+    40.5n 1.3     56n 1.3
+    56.5n 1.2     72n 1.2
+    72.5n 1.1     88n 1.1
+    88.5n 1.0    104n 1.0
+   104.5n 0.9    120n 0.9
+   120.5n 0.8    136n 0.8
+   136.5n 0.7    152n 0.7
+   152.5n 0.6    168n 0.6
+   168.5n 0.5    184n 0.5
+   184.5n 0.4    200n 0.4
+   200.5n 0.3    216n 0.3
+   216.5n 0.2    232n 0.2)

.save v(tankp) v(tankn) v(vtune_source)
+     v(xvco.lvl0) v(xvco.lvl1) v(xvco.lvl2) v(xvco.lvl3)
* Trapezoidal integration reads the tank about 0.11% slow at a 7 ps step,
* and 0.03% slow at 3.5 ps.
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
  tran 5p 232n 0 7p
  if code < 10
    set file = bands_code0{$&code}.dat
  else
    set file = bands_code{$&code}.dat
  end
  wrdata $file v(tankp) v(tankn) v(vtune_source)

  * Second-harmonic ripple on the slice levels at 1.4 V, each printed
  meas tran ripple0 pp v(xvco.lvl0) from=30n to=40n
  meas tran ripple1 pp v(xvco.lvl1) from=30n to=40n
  meas tran ripple2 pp v(xvco.lvl2) from=30n to=40n
  meas tran ripple3 pp v(xvco.lvl3) from=30n to=40n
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
