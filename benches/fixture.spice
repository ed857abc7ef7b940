* ---------------------------------------------------------------------------
* fixture.spice  Testbench sources and loads around the VCO
* ---------------------------------------------------------------------------

* Included at the top level of every VCO testbench. The deck defines the
* stimulus nodes code_in0..3 (inverted code bits), pd_in (inverted pd) and
* vtune_source, and the parameters noise_sigma and noise_step.

.include build/xschem/vco_div2.spice

* ---------------------------------------------------------------------------
* Bench supply
* ---------------------------------------------------------------------------
* Reference mirror, input gates and divider run from their own supply, so
* that i(vdd) is the macro's current alone.
vbench  vdd_bench 0     {vdd}

* ---------------------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------------------
iref      reference 0     50u
xmref     reference reference vdd_bench vdd_bench sky130_fd_pr__pfet_01v8
+         l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmsource  ibias_out reference vdd_bench vdd_bench sky130_fd_pr__pfet_01v8
+         l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
vibias    ibias_out ibias   0

* ---------------------------------------------------------------------------
* Control inputs through kit inverters
* ---------------------------------------------------------------------------
xinvcode0 code_in0 0 0 vdd_bench vdd_bench code0 sky130_fd_sc_hd__inv_2
xinvcode1 code_in1 0 0 vdd_bench vdd_bench code1 sky130_fd_sc_hd__inv_2
xinvcode2 code_in2 0 0 vdd_bench vdd_bench code2 sky130_fd_sc_hd__inv_2
xinvcode3 code_in3 0 0 vdd_bench vdd_bench code3 sky130_fd_sc_hd__inv_2
xinvpd    pd_in    0 0 vdd_bench vdd_bench pd    sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Loop filter output
* ---------------------------------------------------------------------------
rtune     vtune_source vtune 1k

* ---------------------------------------------------------------------------
* Macro, supply and divider load
* ---------------------------------------------------------------------------
vdd       vdd 0 {vdd}
xvco      vdd 0 ibias pd code0 code1 code2 code3 vtune clk tankp tankn vco
xdivider  vdd_bench 0 clk div div_n vco_div2

* ---------------------------------------------------------------------------
* Start-up noise
* ---------------------------------------------------------------------------
* White current noise across the tank, seeded by the run, with the density
* that .noise gives for the tank at typical.
inoise    tankp tankn dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
