* ends: coverage, slopes and amplitude of the end and mid-code bands
* ---------------------------------------------------------------------------
* ends.sp  Bands 0000, 0111, 1000 and 1111, VTUNE 1.4 down to 0.2 V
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

* Same staircase as the bands bench, so that both read alike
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
* Trapezoidal integration reads the tank about 0.11% slow at a 7 ps step,
* and 0.03% slow at 3.5 ps.
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
foreach value 0 7 8 15
  let code = $value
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
    set file = ends_code0{$value}.dat
  else
    set file = ends_code{$value}.dat
  end
  wrdata $file v(tankp) v(tankn) v(vtune_source)
  destroy all
end
.endc
.end
