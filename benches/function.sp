* function: all 16 bands at mid-rail, then power-down and restart
* ---------------------------------------------------------------------------
* function.sp  Whole VCO through every code and power-down
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

* ---------------------------------------------------------------------------
* Code steps, 40 ns a code
* ---------------------------------------------------------------------------
* code_in is the inverted code, since each bit passes a kit inverter.
vcode0  code_in0 0 pwl(
+   0n {vdd}  39.9n {vdd}  40.1n 0  79.9n 0
+   80.1n {vdd}  119.9n {vdd}  120.1n 0  159.9n 0
+   160.1n {vdd}  199.9n {vdd}  200.1n 0  239.9n 0
+   240.1n {vdd}  279.9n {vdd}  280.1n 0  319.9n 0
+   320.1n {vdd}  359.9n {vdd}  360.1n 0  399.9n 0
+   400.1n {vdd}  439.9n {vdd}  440.1n 0  479.9n 0
+   480.1n {vdd}  519.9n {vdd}  520.1n 0  559.9n 0
+   560.1n {vdd}  599.9n {vdd}  600.1n 0)
vcode1  code_in1 0 pwl(
+   0n {vdd}  79.9n {vdd}  80.1n 0  159.9n 0
+   160.1n {vdd}  239.9n {vdd}  240.1n 0  319.9n 0
+   320.1n {vdd}  399.9n {vdd}  400.1n 0  479.9n 0
+   480.1n {vdd}  559.9n {vdd}  560.1n 0)
vcode2  code_in2 0 pwl(
+   0n {vdd}  159.9n {vdd}  160.1n 0  319.9n 0
+   320.1n {vdd}  479.9n {vdd}  480.1n 0)
vcode3  code_in3 0 pwl(
+   0n {vdd}  319.9n {vdd}  320.1n 0)

* ---------------------------------------------------------------------------
* Power-down at 640 ns, release at 700 ns, code 1111 held
* ---------------------------------------------------------------------------
vpd     pd_in 0 pwl(0n {vdd}  639.9n {vdd}  640.1n 0  699.9n 0  700.1n {vdd})

vtune   vtune_source 0 {vdd/2}

* The core is its flat extraction, where the pair's tail is xpair_tail.
.save v(tankp) v(tankn) v(clk) v(div) v(pd) v(code0) v(code1) v(code2) v(code3)
+     v(xvco.xcore.xpair_tail)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
tran 5p 800n 0 7p
wrdata function.dat v(tankp) v(tankn) v(clk) v(div) v(pd) v(code0) v(code1) v(code2) v(code3)

* Tail drain voltage in the top and bottom bands
meas tran tail_top avg v(xvco.xcore.xpair_tail) from=20n to=40n
meas tran tail_bottom avg v(xvco.xcore.xpair_tail) from=620n to=640n
echo "tail_vds_v = $&tail_top"
echo "tail_vds_v = $&tail_bottom"
.endc
.end
