.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============================
2.5 GHz LC VCO: design notes
===============================

Each note records a failure met during design, its cause and the fix now in
the circuit. Figures come from the block benches in ``characterize/`` or from
the sign-off benches, as each note says, and all are schematic figures.

1 Tank core
===========

1.1 No pfet_01v8_lvt model below L 0.35 um
------------------------------------------

The first pair bench stopped with "could not find a valid modelname" for the
PMOS pair. The kit bins pfet_01v8_lvt only from L 0.35 um, so the PMOS pair,
the varactor slices and the level replica use L 0.35 um or more.

1.2 Series coupling capacitor limits the varactor slope
--------------------------------------------------------

With the gate fed through 10 kOhm and a 10 ns bias time constant, the
coupling MIM and the slices together could not exceed about 1 pF, which caps
the slope near 130 fF/V a side against the 230 fF/V that bank A needs. Bank A
now has a 1.7 pF coupling MIM and a 4.9 kOhm gate resistor, which keeps the
time constant near 10 ns at a small cost in Q. Banks B and C keep 9.9 kOhm.

1.3 Padding sized from the small-signal capacitance
---------------------------------------------------

Padding chosen from the .ac capacitance put band 0000 at 2.64 GHz in the first
oscillating run (``core_tran``), because the pairs' capacitance averaged over
a 1.3 V swing is about 0.17 pF above its small-signal value. The padding is
now set from the oscillation frequency, and the small-signal figure serves
only the gain margin.

1.4 Fourier window not a whole number of periods
------------------------------------------------

The unit bench first read a switch Q of 23 at 2.8 GHz because its 2 ns
integration window held 5.6 cycles. Each frequency now integrates over whole
periods, which gives 46.

2 Bias, drive and buffer
========================

2.1 Short pfet_01v8 leaks at the fast corner
--------------------------------------------

pfet_01v8 at L 0.15 um leaks about 57 nA/um at ff, 1.98 V and 85 C (0.002
nA/um at L 0.25 um). The first bias cell drew 1.47 uA in power-down, mostly in
pfets that are off then. Every pfet that holds vdd across it in power-down is
now L 0.25 um or more, and the bias cell's power-down current fell to 8 nA.

2.2 Pass gates at mid-level dead at the slow corner
---------------------------------------------------

Transmission gates passing about 0.8 V stopped conducting at ss, 1.62 V and
-40 C, where the pfet_01v8 threshold is about 1.15 V and the nfet threshold
with body effect about 0.9 V. vbn then took 167 ns to settle. No series switch
now sits on a mid-level node: the filter resistor is tied in permanently and
the precharge diode is switched at its source, with full gate drive.

2.3 Precharge reference loaded by the filter
--------------------------------------------

The precharge mirror took its reference from the diode that vbn loads, so the
empty tail gate pulled the diode down to 0.2 V and vbn took 33 ns to settle.
During the precharge window ibias is now steered to a separate diode that the
filter does not load.

2.4 Charge kick at the end of the precharge window
--------------------------------------------------

The precharge device's gate lagged its source switch by about 0.5 ns and
dropped about 0.5 pC on vbn, 7 to 11% high. A stronger gate pull-up and a
24:1 precharge diode, so that the precharge lands a little low, bring vbn
within 5% in 5 to 10 ns.

2.5 Level nodes crept up through 100 kOhm
-----------------------------------------

The string taps, slowed by the mid and voff bypass capacitors, were still
rising when the precharge window closed, and the levels then crept up through
their 100 kOhm pull-ups. mid's bypass went from 0.24 pF to 60 fF and voff
moved to its own follower. lvl0 is now within 20 mV in 37 to 43 ns.

2.6 Off lines pulled below ground
---------------------------------

The 1120 um switch gate couples its fall into the drains and pulled the off
lines to -0.19 V, with 80 to 180 ns to recover, because the voff string tap
could not supply the charge. voff now comes from an nfet_01v8_lvt follower,
and each off driver has an nfet_01v8_lvt pass device scaled by bit weight.
The drains settle in 15 to 22 ns.

2.7 Buffer missed cycles at the slow corner
-------------------------------------------

Self-biased pfet_01v8 inverters cannot work at ss, 1.62 V and -40 C, where
Vtn + |Vtp| is about 1.85 V. The input and second stages now use the
low-threshold devices, and the output is a NAND that holds clk low in
power-down.

2.8 No nfet_01v8 model above W 100 um at L 0.15 um
--------------------------------------------------

A single nfet_01v8 of more than 100 um at L 0.15 um has no model bin,
whatever its finger count. Large switches and their test loads are repeated
instances of 70 um or less.

3 Testbenches
=============

3.1 Start-up noise source set the time step
-------------------------------------------

The seeded trrandom current across the tank first changed value every 10 ps.
Each new value is a breakpoint, so ngspice took 8,900 time points for 20 ns
instead of 2,000, and the bands bench would have run for over an hour a
corner. The source now steps every 100 ps, and its amplitude is set from the
.noise density at that step, so the density at the tank frequency is kept
within 20%.
