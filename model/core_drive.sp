* core_drive: the macro with its coil replaced by a differential tank drive
* ---------------------------------------------------------------------------
* core_drive.sp  Core, buffer, bias and drive blocks under a tank voltage
* ---------------------------------------------------------------------------

* corner.spice holds the corner's models and cells, the macro with an open
* coil, and the divider load. stimulus.spice sets the code, VTUNE, pd, the
* tank drive sources bp and bn, and the run's window.
.include corner.spice
.include stimulus.spice

* ---------------------------------------------------------------------------
* Bench supply and reference current
* ---------------------------------------------------------------------------
vbench    vdd_bench 0 {vdd}
iref      reference 0 50u
xmref     reference reference vdd_bench vdd_bench sky130_fd_pr__pfet_01v8
+         l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmsource  ibias_out reference vdd_bench vdd_bench sky130_fd_pr__pfet_01v8
+         l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
vibias    ibias_out ibias 0

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
vcode0    code0 0 {vdd*bit0}
vcode1    code1 0 {vdd*bit1}
vcode2    code2 0 {vdd*bit2}
vcode3    code3 0 {vdd*bit3}
vtune     vtune_source 0 {vtune_level}
rtune     vtune_source vtune 1k

* ---------------------------------------------------------------------------
* Macro and divider load
* ---------------------------------------------------------------------------
vdd       vdd 0 {vdd}
xvco      vdd 0 ibias pd code0 code1 code2 code3 vtune clk tankp tankn vco
xdivider  vdd_bench 0 clk div div_n vco_div2

* The tank drive is split in two halves about a floating node, so the core
* and buffer set the tank's common mode as the coil leaves them to.
.save v(tankp) v(tankn) i(bp) i(vdd) i(vibias) v(xvco.vbn)
.option method=trap maxord=2 reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
tran $&step $&window_stop $&window_start $&step
wrdata drive.dat v(tankp) v(tankn) i(bp) i(vdd) i(vibias) v(xvco.vbn)
.endc
.end
