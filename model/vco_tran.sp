* vco_tran: whole VCO at one code, VTUNE at mid-rail
* ---------------------------------------------------------------------------
* vco_tran.sp  Transistor-level VCO for the model comparison
* ---------------------------------------------------------------------------

* corner.spice holds the corner's models, cells and standard cells.
* stimulus.spice sets bit0 to bit3 and the run length.
.include corner.spice
.include stimulus.spice
.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

* Started by a current kick, as in the bands bench
.param noise_step  = 1u
.param noise_sigma = 0
ikick     tankp tankn pwl(0 0  0.2n 0  0.22n 3m  0.6n 3m  0.62n 0)

vcode0    code_in0 0 {vdd*(1-bit0)}
vcode1    code_in1 0 {vdd*(1-bit1)}
vcode2    code_in2 0 {vdd*(1-bit2)}
vcode3    code_in3 0 {vdd*(1-bit3)}
vpd       pd_in    0 {vdd}
vtune     vtune_source 0 {vdd/2}

* Trapezoidal integration reads the tank about 0.03% slow at a 3.5 ps step.
.save v(tankp) v(tankn)
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
tran 5p $&stop 0 3.5p
wrdata vco.dat v(tankp) v(tankn)
.endc
.end
