* voltages: terminal voltages of every macro device at the band ends
* ---------------------------------------------------------------------------
* voltages.sp  Device terminal and junction voltages
* ---------------------------------------------------------------------------

.include spice/vco_coil.spice
.include spice/vco.spice
.include benches/fixture.spice

.param bit0=0 bit1=0 bit2=0 bit3=0
.param noise_density = 5.5e-22
.param noise_step    = 100p
.param noise_sigma   = {sqrt(noise_density/(2*noise_step))}

vcode0  code_in0 0 {vdd*(1-bit0)}
vcode1  code_in1 0 {vdd*(1-bit1)}
vcode2  code_in2 0 {vdd*(1-bit2)}
vcode3  code_in3 0 {vdd*(1-bit3)}
vpd     pd_in    0 {vdd}

* ---------------------------------------------------------------------------
* VTUNE at 0.2 V, then 1.4 V
* ---------------------------------------------------------------------------
vtune   vtune_source 0 pwl(0n 0.2  49.9n 0.2  50.1n 1.4)

.option method=trap maxord=2 reltol=1e-3 klu

* The device list comes from the expanded netlist, so that it holds for the
* schematic and the extracted core alike. The post script reads it twice:
* here for the terminal nodes to save, after the run for the figures. Only
* the last 3 ns of each plateau is written. Windows 10 ns earlier gave the
* same figures within 0.4 mV at tt, 1.98 V and -40 C, so the swing has
* settled there.
.control
set wr_singlescale
set wr_vecnames
listing expand > voltages_listing.txt
set nodes = ( `python3 $ROOT/measure/post_voltages.py --save-list` )
save $nodes

* code 0000
tran 5p 80n 0 7p
set run = $curplot
let cut-tstart = 47n
let cut-tstop  = 50n
cutout
wrdata voltages_code00_low.dat $nodes
setplot $run
let cut-tstart = 77n
let cut-tstop  = 80n
cutout
wrdata voltages_code00_high.dat $nodes
destroy all

* code 1111
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 80n 0 7p
set run = $curplot
let cut-tstart = 47n
let cut-tstop  = 50n
cutout
wrdata voltages_code15_low.dat $nodes
setplot $run
let cut-tstart = 77n
let cut-tstop  = 80n
cutout
wrdata voltages_code15_high.dat $nodes
.endc
.end
