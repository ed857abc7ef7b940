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

2.9 Buffer overshoot past the rails
-----------------------------------

At 1.98 V and -40 C the buffer's last stage and its unloaded dummy output
swung up to 0.25 V past the rails (2.24 V across a device), and at 1.62 V the
dummy output's drains were forward-biased by 0.32 V. A CMOS output overshoots
its rail whenever its input moves, so the later stages now run on a digital
rail about 0.2 V below vdd, fed through 145 Ohm of res_generic_po and a
pd-switched header, with 1 pF of decoupling. The dummy output is loaded with a
copy of the divider's clock input. The device-voltage bench reads at most
1.953 V and 0.20 V forward on the buffer, and the buffer-only bench over five
processes, both supplies and both temperature ends at most 1.966 V.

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

3.2 Bands plateaus read before they settle
------------------------------------------

The varactor gates see about 10 ns through the 1 kOhm VTUNE source, and the
slice levels recover from a VTUNE step over tens of ns, so 16 ns plateaus
read the curve a little late. Against static 100 ns runs at typical the
plateaus read 3 to 6 MHz high and a 0.1 V step within about 1.6 MHz. VTUNE
now steps down from 1.4 V, which keeps the coverage ends on the safe side. A
run with half the time step (3.5 ps) moved every frequency figure by 0.055 to
0.088%, and the bands bench takes about 16 minutes a corner.

4 Frequency plan
================

4.1 Corner spread larger where MOS and MIM errors add
------------------------------------------------------

The first whole-VCO runs of the ``bands`` bench (schematic, 16 codes, VTUNE
0.2 to 1.4 V) put the band ends as in the table below. At the locked corners
slow MOS comes with high MIM and fast MOS with low MIM, so the two errors
cancel and the band ends move by only 0.5%. At the crossings run by
the crossing runs of that time (slow MOS with low MIM, fast MOS with high
MIM) they add, and the ends move by +3.9% and -3.3%, more than the 3% that
the plan allowed.

.. list-table:: Band ends of the first array, schematic, bands bench
   :header-rows: 1

   * - Corner
     - Band 0000 at 1.4 V (GHz)
     - Band 1111 at 0.2 V (GHz)
     - Least overlap (MHz)
     - Peak KV (MHz/V)
   * - tt, 1.8 V, 27 C
     - 2.802
     - 2.253
     - 38.9
     - 102.8
   * - ss_cold
     - 2.815
     - 2.212
     - 28.4
     - 103.5
   * - ff_hot
     - 2.784
     - 2.289
     - 39.1
     - 99.5
   * - ss, 1.62 V, -40 C, low MIM
     - 2.913
     - 2.377
     - 42.0
     - 115.1
   * - ff, 1.98 V, 85 C, high MIM
     - 2.701
     - 2.132
     - 28.4
     - 88.5

Band 1111 misses 2.30 GHz by 77 MHz at slow MOS with low MIM, and band 0000
clears 2.70 GHz by 1 MHz at fast MOS with high MIM, so the search window
(VTUNE 0.5 to 1.3 V) misses at both crossings. The array step and the
padding are resized from this spread, to band 0000 at 2.815 GHz or more at
1.3 V and band 1111 at 2.205 GHz or less at 0.5 V, at typical.

4.2 Tuning curve compressed at low VTUNE
----------------------------------------

The same runs show the tuning slope at 37 MHz/V between VTUNE 0.2 and 0.4 V
and 98 MHz/V between 0.8 and 1.0 V in band 0000 at typical, so the peak KV is
1.4 times the mean. The slice levels made by the bias cell are compressed to
steps of 0.25, 0.24 and 0.20 V (0.08 V at the top at ss_cold), because each
level is pulled up by 100 kOhm and the higher levels get less current.

A second level generator was built and run but is not in the design. It
gives each level its own equal pfet_01v8_lvt current source and takes the
follower gates from a ladder of 25 kOhm units centred on mid and fed from a
copy of ibias, so that a step is I x R. On the bias bench its steps are 0.30
V within 0.03 V at every corner (steps between clamped levels excepted). In
the whole VCO at typical (``wake`` bench) it moved the wake-up frequency
time at code 0000 from 41.5 ns to 219.6 ns. The disabled banks' gates pump
mid through their transmission gates, mid drifts by about 100 mV over 300 ns
on its 45 kOhm string, and the new levels follow it exactly. The fix to try
next is a ladder fed from its own divider rather than the mid port, and a
lower source impedance on mid. Its level settling, 23 to 157 ns to within
20 mV, also misses the 15 ns aim, because a level's last approach runs
through a 4 uA follower into 1.3 pF and starts only after the precharge
window ends.

4.3 Varactor gate time constant
-------------------------------

Bank A's gate time constant was about 10 ns with 4.9 kOhm and the 1.7 pF
coupling MIM, so a 25 ns VTUNE plateau left about 5% of each step unsettled
when the measurement began, and the wake-up frequency settled late. The gate
resistors are now 2.75 kOhm (bank A) and 5.2 kOhm (banks B and C), which
halves the time constant. The tank loss at band 1111 rose from 4.27 to
4.39 mS in the startup bench at typical.

4.4 Array resized for the crossing spread
-----------------------------------------

The array unit grew from an 8.25 um to a 9.1 um square MIM (67.3 fF
differential a step, was 55.4 fF), the switch from 72 to 87.6 um to keep its
Q at 46 at 2.8 GHz, and the padding shrank from 328 to 266 fF differential.
The drain bias resistor went from 50 to 41 um of poly, because the larger
unit would otherwise have stretched the off-state drain time constant from
9.4 to 11 ns. With the whole VCO (``characterize`` runs of the band ends,
schematic), band 0000 at 1.3 V now runs at 2.827 GHz at typical and
2.725 GHz at fast MOS with high MIM, and band 1111 at 0.5 V at 2.203 GHz at
typical.

The bottom band still misses at slow MOS with low MIM: 2.338 GHz at 0.5 V.
Its spread there is 6.0%, not 3.9%, because the bottom band is mostly MIM
(padding and fifteen closed units), so the 13% MIM drop adds fully to the
slow, cold MOS. Holding 2.295 GHz would need about 73 fF a step, which cuts
the overlap of bands 0000 and 0001 at fast MOS with high MIM to about 12 MHz,
since the frequency step grows as f cubed. The step is held at 67 fF, and the
remaining miss needs a wider varactor range per band.

4.5 Short plateau after a large VTUNE step
------------------------------------------

After the 1.2 V step of the mid-code bench, the frequency was still rising
about 4 MHz every 3 ns at the end of a 25 ns plateau, so the deck read the
1.4 V end of a band 15 to 20 MHz low. The slice levels are disturbed by the
step and recover slowly through their pull-ups. The 1.4 V plateau of the
``midstep`` bench is now 59 ns long.

5 Varactor characterisation
===========================

The one-slice and whole-bank C-V benches (``make -C characterize BUILD=DIR
CORNER=tt varactor_cv varactor_bank``) drive the gates through the coupling
MIM with a 2.5 GHz differential sine of 0.7 V peak and take the capacitance
from the fundamental reactive current. They were run with ideal levels at
mid-rail + 0.55 V + (-0.45, -0.15, +0.15, +0.45) V and the first gate
resistors (4.9 and 9.9 kOhm). The slope over mid-rail +-0.4 V, in fF/V
differential, is given in the table below. At ss and ff the fixed 0.55 V
offset does not follow the threshold, so those columns are rough.

.. list-table:: Varactor slope, schematic, varactor_bank bench
   :header-rows: 1

   * - Banks tuning
     - tt
     - ss
     - ff
     - tt at 1.2 V peak
     - Largest 0.2 V slope / mean, tt
   * - A
     - 114.9
     - 109.2
     - 114.9
     - 102.5
     - 1.12
   * - A and C
     - 140.6
     - 133.6
     - 140.6
     - 125.4
     - 1.12
   * - A and B
     - 160.0
     - 152.0
     - 160.0
     - 142.7
     - 1.13
   * - A, B and C
     - 185.8
     - 176.4
     - 185.7
     - 165.7
     - 1.12

Bank A alone at tt, differential, is given below. The mid-rail capacitance
of the whole varactor is 227.6 fF at every bank setting, so enabling a bank
changes only the slope.

.. list-table:: Bank A against VTUNE, tt, schematic
   :header-rows: 1

   * - VTUNE (V)
     - 0.1
     - 0.3
     - 0.5
     - 0.7
     - 0.9
     - 1.1
     - 1.3
     - 1.5
     - 1.7
   * - C (fF)
     - 298.3
     - 289.6
     - 273.2
     - 251.6
     - 227.6
     - 201.8
     - 181.2
     - 173.7
     - 180.0

The tank swings 1.1 to 1.3 V peak differential at typical, not the 0.6 to
0.8 V of the plan, and at that amplitude the slope falls by about 11%.

6 Wake-up
=========

6.1 Frequency drift at code 0000 through mid
--------------------------------------------

The first whole-VCO sign-off run missed the wake-up frequency row at ff_hot:
111.6 ns at code 0000 against the specification's 100 ns, with 41.5 ns at
typical and 64.2 ns at ss_cold. The frequency rose 0.56% above its final value
by 97 ns and decayed with a time constant of about 150 ns. At code 0000
banks B and C are disabled and hold their gates on mid through transmission
gates, so mid's 45 kOhm string tap and about 2.5 pF of gate and coupling
capacitance set that time constant, and the tank's pumping current sets the
offset. The string units went from 15 kOhm (res_high_po 0.35 x 14) to 3.5
kOhm (1.41 x 14), so mid sits behind about 10 kOhm and the string draws 43 uA
instead of 10 uA, and the string header grew from 10 to 40 um. The wake
bench then gave 22.4 ns at code 0000 and 34.0 ns at code 1111 at ff_hot, and
28.7 and 42.8 ns at typical (schematic, before the header change). The bias
cell's active current rises by about 33 uA, past the plan's 0.1 mA for ibias,
levels and mid-rail; the active-current row has 4 mA of margin.

6.2 Ripple on the slice levels
------------------------------

The bands bench prints the peak-to-peak ripple on each slice level over the
last 20 ns of every code. In the sign-off run the largest was 52.8 mV at
typical, 38.2 mV at ss_cold and 46.3 mV at ff_hot, against the plan's 20 mV
for the second-harmonic current of the joined slices. The same figure with
the second level generator was 50 mV at code 0000, so the 1 pF bypass sets
it and not the level drive. This is not fixed. A larger bypass lengthens the
level settling at wake-up, so the two are to be sized together.

7 Tuning curve at every corner
==============================

The figures in this section come from a band-ends run (codes 0000, 0111,
1000 and 1111, VTUNE 0.2 to 1.4 V in 0.1 V steps, 17 ns plateaus) of the
whole VCO on schematic netlists, run with ``signoff sim`` at one corner at a
time, and from a one-side C-V sweep of bank A driven by a 2.5 GHz sine at the
tank amplitude. Neither is a sign-off run.

7.1 Lower slices in accumulation at the top of VTUNE
----------------------------------------------------

At 1.62 V and -40 C the curve fell at the top of VTUNE (band 0000 lost 0.3
MHz from 1.2 to 1.4 V at ss_cold, 1.8 to 2.4 MHz where the MIM was low). The
C-V sweep showed the cause. A pfet_01v8_lvt slice has its least capacitance
about 0.45 V below its well at ss and -40 C (0.2 V at typical), and it rises
again above that. With every well on its own level, the slices on lvl0 and
lvl1 were past that minimum for all VTUNE above about 0.7 V and added
capacitance as VTUNE rose, while the clamped top slices had no step left to
give. Every well of every bank is now on lvl3, so no slice starts to rise
before VTUNE reaches about lvl3 - 0.45 V, and the slices are L 0.35 um
instead of 0.5 um, which lowers their threshold by about 60 mV and moves the
top step up. With the same levels the top 0.1 V step at ss_cold went from a
fall of 4 fF a side to a rise. In the band-ends runs of that design the least
0.1 V slope was 6.4 MHz/V at ss_cold and 0.4 MHz/V at fast NMOS and slow PMOS
with low MIM, 1.62 V, -40 C (band 0000, 1.3 to 1.4 V), against 36 to 41
MHz/V at typical. The final sign-off runs read -3.1 MHz/V at ss_cold (bands
bench, VTUNE stepped down) and -0.3 MHz/V at that crossing, after the array
and banks B and C were resized (section 7.4), so the top of the curve at 1.62
V and -40 C is flat to within the benches' settling error and the rows are
open.

7.2 Level steps compressed by the pull-up resistors
---------------------------------------------------

The 100 kOhm pull-ups gave each level less current the higher it sat, so
the follower Vgs fell with the level and the steps were 0.25, 0.24 and 0.20
V at typical. Each level now has its own 10 uA pfet_01v8 source, mirrored from
ibias, and each follower is a replica of a slice (L 0.35 um, well on lvl3).
The levels at typical are 0.854, 1.161, 1.476 and 1.734 V, so the three steps
are 0.307, 0.315 and 0.258 V; the last is short because lvl3 runs into the
source's headroom 70 mV below vdd.

7.3 KV peak at low supply and cold
----------------------------------

At 1.62 V and -40 C the two upper slices cannot reach levels above vdd, so
their steps bunch near vdd - |Vt| (about 0.8 V) and KV peaked at 125 MHz/V at
ss_cold, with a largest 0.2 V slope 1.5 times the mean. The taps were moved
from 1/4, 5/12, 7/12 and 3/4 of vdd to 4/24, 9/24, 14/24 and 19/24, which
spreads the lower steps down to about 0.3 V. ss_cold then read 117 MHz/V. At
fast NMOS and slow PMOS with low MIM (1.62 V, -40 C) the band 0000 runs near
3.0 GHz and read 131 MHz/V, so bank A was trimmed by 9% and bank B by 6%.
That gave 118 MHz/V there and 107 MHz/V at ss_cold, with 82 MHz/V at typical.
The C-V sweep shows that no choice of taps brings the cold slope below about
250 fF/V a side, because at 1.62 V and -40 C all four steps must fit between
0.2 V and vdd - |Vt|.

7.4 Band plan for a 6% spread
-----------------------------

The unit MIM first went from 9.1 to 9.65 um and its switch from 87.6 to 98.6
um (Q kept), the drain resistor from 41 to 37 um, and the padding from 8.0 to
7.72 um a side. At typical band 0000 then reached 2.849 GHz at 1.4 V and band
1111 started at 2.159 GHz at 0.2 V (band-ends bench). The first whole sign-off
run of the bands bench with that array read an overlap of only 8.6 MHz at
ss_cold for bands 0000 to 0003, which bank A alone tunes, because bank A
spans little more than one array step there. The unit went back down to 8.9
um (switch 83.9 um, drain resistor 43.5 um), a step 15% smaller, so the plan
for a 6% spread is given up in part: band 1111 is expected near 2.22 GHz at
0.2 V at typical, and the crossings where MOS and MIM errors add are listed
as open. A wider bank A would close both, at the cost of KV at 1.62 V and
-40 C (section 7.3).

The smaller step raised the upper codes' frequencies, and KV at ss_cold rose
to 131 MHz/V in the bands that enable banks B and C (0100, 1000 and 1100),
since KV grows as f cubed. Bank B was cut by 20% (slices 15.04 um, MIM 15.79
um) and bank C by 25% (slices 8.55 um, MIM 11.86 um). The bands bench then
read, at tt, ss_cold and ff_hot: f_low 2.254, 2.209 and 2.292 GHz, f_high
2.895, 2.915 and 2.870 GHz, least overlap 26.1, 17.7 and 27.2 MHz, KV 84.5,
119.7 and 70.4 MHz/V, least amplitude 1.040, 1.234 and 0.838 V. KV at ss_cold
is 0.3 MHz/V inside the limit and the bottom of band 1111 at ff_hot 8 MHz
inside 2.30 GHz, so this plan has almost no margin left at the locked corners.

7.5 Oxide stress on the varactor gates
--------------------------------------

A gate swings with the tank around VTUNE, so at VTUNE 0.2 V its trough lies
below ground while lvl3 sits near vdd. With about 80% of the tank swing on
the gate, the lvl3 slices saw 2.28 V at 1.98 V and -40 C in the first design.
Three changes were tried. This limit is still missed.

1. A common well on lvl3 leaves the worst voltage where it was, since the top
   slice already sat there. The device-voltage bench reads 2.007 V at
   typical and 2.31 V at 1.98 V and -40 C with the design as it stands.
2. A ceiling of 1.6 V on the level sources' supply (C-V sweep) gave 2.02 V
   at 1.98 V and -40 C and made the typical curve less flat (largest 0.2 V
   slope 1.17 times the mean, was 1.09). It also must not bind at 1.62 V,
   where lvl3 needs the whole supply for the top step.
3. A coupling MIM about as large as the slices (bank A MIM 19 um, slices
   doubled to 93 um) brought the gate trough from -0.42 to -0.18 V at 1.98 V
   and -40 C in the C-V sweep. In the whole VCO it lowered the typical band
   0000 by 60 MHz and made the curve fall by 5 MHz/V at the top of band 0000
   at fast NMOS and slow PMOS with low MIM, 1.62 V and -40 C, because the
   smaller gate swing no longer reaches the top slices' inversion. It was
   taken out again, since a falling curve can latch the loop.

The smaller coupling and a ceiling on lvl3 near 1.75 V that does not bind at
1.62 V would close it together, but such a ceiling needs an absolute voltage
reference, which the macro does not have.

7.6 Levels dragged by mid at wake-up
------------------------------------

With the new levels the wake bench read 199 ns to the frequency at code 0000
at typical. A transient of the bias nodes showed mid falling to 0.06 V 10 ns
after the release, when the levels drop from their precharge and kick the
disabled banks' gates, and the taps, which shared mid's string, falling with
it. lvl3, with the wells on it, was also charged only to 0.68 V in the
window and then rose at 10 uA. The taps now come from their own 150 kOhm
string, mid has its own 21 kOhm divider, and lvl3's precharge device grew
from 4 to 24 um. The wake bench then read 40, 57 and 31 ns (tt, ss_cold,
ff_hot) at code 0000.

7.7 Ripple on lvl3
------------------

The wells put their second-harmonic current on lvl3, which rippled 30 mV
peak-to-peak with 1 pF. Its bypass is now 2.6 pF and the ripple 17 to 21 mV
(ends runs, last plateau).

8 Drawn core
============

8.1 Finger-by-finger extraction too slow to simulate
----------------------------------------------------

Magic's extraction of the core keeps every finger as a device, 1076 of them
against 141 in the schematic, so the startup bench ran in 96 s instead of
18 s and the wake bench did not finish in 20 minutes at typical. Magic's own
merging of parallel fingers multiplied the lumped junction areas (the array
switch drains came out 12 times too large). ``layout/merge_fingers.py`` now
merges fingers that share model, L, finger width, gate, bulk and the pair of
source and drain nets, and sums their widths, finger counts and junction
areas with each finger's orientation. The merged netlist has 151 devices,
keeps all 3543 fF of wiring capacitance and matches the schematic in the
sign-off's LVS. On it the startup bench reads the same resonance as on
Magic's netlist within 0.1% and runs in 24 s. The wake and function benches
run 5 to 10% slower than on the schematic.

8.2 Tank wiring capacitance
---------------------------

The first drawn core put about 629 fF of wiring on each tank node in Magic's
extraction, most of it to vdd (141 fF), vss (100 fF), the other tank node
(89 fF) and the varactor gates (114 fF). Source and drain metal1 now covers
only the half of each stripe that holds its via, the two PMOS rows share one
vdd rail with the tank rails on their outer edges, and each MIM's top plate
is contacted by a 1.2 um strip, so that less metal4 lies over its bottom
plate. Magic counts that metal4 as coupling to the bottom plate, which the
top plate shields in silicon, so about 140 fF of the saving is a correction
of the extraction rather than of the circuit. The tank now carries about
332 fF a node. The small-signal resonance of band 0000 is still 9.0% below
the schematic's (2.684 against 2.948 GHz at typical) and that of band 1111
4.3%. With the padding cut to 4 um a side, the band-ends bench on the merged
extraction read band 0000 up to 2.762 GHz at typical and 2.730 GHz at ff_hot,
but its span there was only 64 MHz against a step near 55 MHz, which leaves
the top bands' overlap under 15 MHz. The sign-off of the whole VCO therefore
still simulated the schematic of the core at that time, with the padding at
7.72 um. Section 8.4 gives the plan that now runs on the extraction.

8.3 Start-up figure on the extracted core
-----------------------------------------

The start-up measure counted a pair finger only when its drain was on a tank
node. In Magic's netlist half of the pair's fingers have their source there,
so the figure read -3.5 at typical. On the merged netlist every pair device
has its drain on the tank and the figure reads 3.02 (3.40 on the schematic).

8.4 Band plan on the extracted core
-----------------------------------

A small-signal run of the core alone (differential capacitance at 2.5 GHz,
typical levels) compared the schematic with the merged extraction. The
extraction's devices match the schematic to 0.3 fF; the wiring adds the
difference. The table below gives the differential capacitance in fF.

==========================  ==========  ==========  ==========  ==========
Netlist                     0000, 0.2   0000, 1.4   1111, 0.2   1111, 1.4
==========================  ==========  ==========  ==========  ==========
Schematic, padding 7.72 um  1526        1412        2526        2354
Extraction, padding 7.72    1802        1694        2746        2584
Extraction, no padding      1555        1446        2498        2336
Extraction, padding 3 um    1591        1482        2534        2372
==========================  ==========  ==========  ==========  ==========

The wiring adds about 280 fF at code 0000 and 220 fF at code 1111. The
difference comes from the array. About 14 fF of wiring on each unit's drain
node (metal3 bar and bottom plate to vss) sits in series with the unit's
MIM when the switch is off, so it raises the off capacitance but not the on
capacitance. Each padding MIM is across the tank, so both count in full
differentially (about 125 fF each at 7.72 um). The padding is now 3 um a
side, which puts the extraction 4.5% above the schematic at code 0000 and
0.5 to 0.9% above it at code 1111. The bottom of band 1111 at ff_hot has
the least margin, so it sets how much padding can go.

The pair alone is about 813 fF of the 1591 fF at code 0000 (same run), so
the fixed capacitance is mostly the pair's. This bounds the tuning range
that any array and varactor can add (section 7.4).

With the padding at 3 um the bands bench on the extracted core
(``signoff sim signoff/vco.toml bands``, one corner a run) read as below.

=======  ========  =========  ===========  =========  =========  ==========
Corner   f_low     f_high     Overlap      KV         Amplitude  Least
         (GHz)     (GHz)      (MHz)        (MHz/V)    (V)        slope
=======  ========  =========  ===========  =========  =========  ==========
tt       2.253     2.836      24.4         76.5       1.027      18.2
ss_cold  2.218     2.872      17.8         111.1      1.217      -6.76
ff_hot   2.281     2.798      24.8         62.4       0.823      30.8
=======  ========  =========  ===========  =========  =========  ==========

The startup, wake, function and midstep benches on the extraction met their
rows at the corners that were run (startup 3.37 at tt and 2.63 at ff_hot,
wake 14.2 and 55.2 ns at ss_cold, 16 bands running at ff_hot, least
midstep overlap 30.9 MHz over the mismatch samples at ss_cold). The band-ends
bench at the crossings now reads KV 114.7 MHz/V at fast NMOS, slow PMOS, low
MIM, 1.62 V and -40 C (126 on the schematic), because the extra wiring lowers
the top bands, and band 0000 reaches 2.722 GHz at slow NMOS, fast PMOS, high
MIM, 1.98 V and 85 C. Band 1111 still starts at 2.369 GHz at the first of
those crossings.
