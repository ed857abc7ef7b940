* midstep: overlap of bands 0111 and 1000 under mismatch
* ---------------------------------------------------------------------------
* midstep.sp  Mid-code step at the VTUNE ends
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param bit0=1 bit1=1 bit2=1 bit3=0

* The tank is started by a current kick, as in the bands bench, because the
* noise source puts a breakpoint every 100 ps into the run. At tt the kick
* moved the overlap by 0.08 MHz.
.param noise_step  = 1u
.param noise_sigma = 0
ikick   tankp tankn pwl(0 0  0.2n 0  0.22n 3m  0.6n 3m  0.62n 0)

vcode0  code_in0 0 {vdd*(1-bit0)}
vcode1  code_in1 0 {vdd*(1-bit1)}
vcode2  code_in2 0 {vdd*(1-bit2)}
vcode3  code_in3 0 {vdd*(1-bit3)}
vpd     pd_in    0 {vdd}
* The 1.4 V plateau is long because the 1.2 V step disturbs the slice levels,
* which recover slowly: at tt a reading 21 to 35 ns after the step was
* still 3.4 MHz low in band 1000.
vtune   vtune_source 0 pwl(0n 0.2  40n 0.2  41n 1.4  100n 1.4)

.save v(tankp) v(tankn) v(vtune_source)
* Trapezoidal integration reads the tank about 0.1% slow at a 7 ps step.
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames

* code 0111
tran 5p 100n 0 7p
wrdata midstep_code07.dat v(tankp) v(tankn) v(vtune_source)
destroy all

* code 1000
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
reset
tran 5p 100n 0 7p
wrdata midstep_code08.dat v(tankp) v(tankn) v(vtune_source)
.endc
.end
