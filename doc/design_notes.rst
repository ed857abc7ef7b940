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
Vtn + abs(Vtp) is about 1.85 V. The input and second stages now use the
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

6.3 Levels drained by a short power-down
----------------------------------------

The wake bench releases pd from the operating point, so every release it
sees follows a long power-down. The ``wake_pulses`` configuration releases
pd after pulses of 10 and 20 ns from a settled oscillation, and ``make
wake-pulses`` sweeps 4, 10, 20 and 30 ns on the same bench. On the
previous bias cell its tt runs (extracted core) read 226 and 390 ns to the
frequency at code 0000 after the 4 and 10 ns pulses, and 183 ns at code 1111
after 4 ns, against the specification's 100 ns. After 20 and 30 ns it read
44 and 50 ns. The amplitude reached 90% after about 41 ns in every short
case. ss_cold and ff_hot were not run on that cell.

The level clamps and the followers, whose string loses its supply in
power-down, drained lvl0 to lvl3 within about 10 ns, while the precharge
window fired at release only once its RC had run down, which takes pd high
for about 12 ns at tt. After a shorter pulse the levels, with up to 3.9 pF
of bypass each, climbed back on their 10 uA sources, and the varactor steps
followed them for several hundred nanoseconds.

Three changes were made to the bias cell. The figures below come from whole-VCO
runs assembled outside the sign-off from the same netlists and model
includes (extracted core, seed 1, 14 ps step), with pd rising 60 ns after a
start from the operating point and the final value read 300 ns after the
release.

1. The string header and the clamps of the levels, mid, voff and the voff
   replica now act on a deep power-down, pd gated by the drained window RC,
   which follows pd's rise after 12.3 ns at tt, 18.9 ns at ss_cold and 9.3 ns
   at ff_hot and its fall at once. The level window therefore fires exactly
   when the levels were drained, and its length follows how far the RC fell,
   as does the drain. At tt, code 0000, the frequency then settled within 45
   to 53 ns after pulses of 4 to 30 ns, but the amplitude took 41 ns after
   the pulses that did not reach the deep power-down, because the tail gate,
   clamped by pd, then recovered on ibias alone (0.74 V 30 ns after the
   release against 0.81 V).
2. The tail precharge now has a window of its own, with the same RC, whose
   capacitor an NMOS empties whenever pd is high, so it fires at every
   release. At tt, ss_cold and ff_hot, code 0000 with pulses of 4 to 30 ns
   (1 to 2 ns apart around each corner's deep delay) and code 1111 with 4
   and 12 ns, the amplitude reached 90% within 7.6 to 13.8 ns and the
   frequency settled within 17.5 to 47.0 ns. Pulses that end just after the
   deep power-down begins were no slower than longer ones (at ss_cold 34.0,
   39.3, 41.4 and 44.3 ns after 19, 20, 21 and 23 ns).
3. A review of the change (design review, section 8) found that a train of
   pd pulses shorter than the deep delay kept the level sources off, since
   ibias was opened in every pulse and sent to the tail precharge in every
   window. At fs, 1.98 V, 85 C with high MIM, 290 pulses of 3 ns, 4 ns
   apart, left the levels about 0.3 V low, and the frequency settled after
   101.8 ns. In a power-down shorter than the deep delay ibias is now
   steered to the precharge diode, whose mirror also feeds the level
   sources, and the NMOS that empties the tail window's RC is four times
   wider, because a pd pulse of 0.66 ns had fired no tail window. The same
   train then read 10.3 ns to the amplitude and 33.9 ns to the frequency,
   with the levels at most 41 mV low at the release, and 100 such pulses at
   tt, code 0000, read 9.1 and 30.8 ns (final value read 500 ns after the
   release in both).

The bias cell alone was run at the nine corners of section 9.1 with its
block bench (``bias_wake``, long power-down) and with a copy of it that
releases pd after pulses of 0.5 to 30 ns, or after trains of pulses, from
a settled state. After a long power-down each level settled within 4 ns of
its time before the change, or sooner, and the tail gate reached 5% within
5.0 to 11.2 ns (6.0 to 14.2 ns before). After pulses of 0.5 ns up to the deep delay, and after trains of 290
pulses of 3 ns (4 ns apart) and 100 of 5 ns (10 ns apart), every level stayed
within 10 mV of its final value from 40 ns after the release, and the tail
gate reached 5% within 3.9 to 10.8 ns. After longer pulses the level
error 100 ns after the release grew with the pulse length up to that of a
long power-down (51 mV at fs_high_hot after 30 ns), so no pulse length was
worse than a long power-down.

The long-power-down wake bench on the whole VCO read 14.0 and 55.8 ns at
ss_cold with the new cell (``signoff sim``, extracted core), against 16.5 and
52.8 ns in the last clean-clone run.

In the clean-clone run of section 11.5 the wake_pulses configuration read,
over codes 0000 and 1111 and pulses of 10 and 20 ns, at most 10.1, 13.8 and
9.6 ns to the amplitude and 46.7, 38.8 and 44.3 ns to the frequency at tt,
ss_cold and ff_hot.

The pulse bench runs at a 14 ps step. Against 7 ps, two of the runs above read
46.5 and 44.6 ns (tt, code 0000, 20 ns) and 22.3 and 22.5 ns (ss_cold, code
1111, 10 ns), because the frequency is compared with its own value 500 ns
after the release.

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
their steps bunch near vdd - abs(Vt) (about 0.8 V) and KV peaked at 125 MHz/V at
ss_cold, with a largest 0.2 V slope 1.5 times the mean. The taps were moved
from 1/4, 5/12, 7/12 and 3/4 of vdd to 4/24, 9/24, 14/24 and 19/24, which
spreads the lower steps down to about 0.3 V. ss_cold then read 117 MHz/V. At
fast NMOS and slow PMOS with low MIM (1.62 V, -40 C) the band 0000 runs near
3.0 GHz and read 131 MHz/V, so bank A was trimmed by 9% and bank B by 6%.
That gave 118 MHz/V there and 107 MHz/V at ss_cold, with 82 MHz/V at typical.
The C-V sweep shows that no choice of taps brings the cold slope below about
250 fF/V a side, because at 1.62 V and -40 C all four steps must fit between
0.2 V and vdd - abs(Vt).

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

7.8 Ripple on lvl1 and lvl2
---------------------------

The bands bench on the extracted core printed up to 28.8 mV peak-to-peak on
lvl2 at typical (code 0000, VTUNE 1.4 V), and a copy of that run held at
1.3 V read 38 mV. The lvl2 slices are then in the middle of their
transition and carry the most second-harmonic current, while lvl2 had only
1 pF of bypass. With lvl1 at 2.6 pF and lvl2 and lvl3 at 3.9 pF the same run
read 5.4, 11.8 and 10.1 mV on lvl1 to lvl3. The larger bypass first made the
wake bench read 229 ns to the frequency at typical, because the 4 um
precharge devices of lvl1 and lvl2 could no longer lift their levels in the
8 ns window and the levels then climbed on their 10 uA sources. The
precharge devices now scale with the bypass (24 um on lvl1, 36 um on lvl2
and lvl3), and the wake bench reads 53.4 ns at typical.

7.9 Top of the curve at 1.62 V and -40 C
----------------------------------------

Three changes to the varactor have been tried for the least slope at 1.62 V
and -40 C, each recorded above: every well on lvl3 with L 0.35 um slices
(section 7.1), the taps moved down to 4/24 to 19/24 of vdd (section 7.3),
and a coupling MIM as large as the slices (section 7.5, third attempt). The
first gave +6.4 MHz/V at ss_cold in the band-ends bench, the second spread the
lower steps, and the third made the top of band 0000 fall by 5 MHz/V. On the
extracted core of section 8.5 the least slope reads -6.7 MHz/V at ss_cold
(band-ends bench, bands 0000 to 1111 alike) and -3.8 MHz/V at fast NMOS, slow
PMOS, low MIM, 1.62 V and -40 C, against 18 MHz/V at typical.

The bias bench of section 9.1 shows why. A slice's step lies one replica
threshold below its level, and at ss_cold the replica needs 0.72 V (0.77 V at
the crossing), so with lvl3 clamped at vdd the last step lies near 1.62 -
0.72 = 0.9 V of VTUNE. Above about 1.1 V no slice has a step left, and the
tank swing then carries the gates of the top slices towards accumulation,
which adds capacitance as VTUNE rises. A level above vdd would need a charge
pump, which the plan does not have. The tuning_slope rows stay open.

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

8.5 Band 1111 at the crossings
------------------------------

On the extracted core of section 8.4 band 1111 started at 2.369 GHz at fast
NMOS, slow PMOS, low MIM, 1.62 V and -40 C (band-ends bench), against the
specification's 2.30 GHz, while band 0000 reached only 2.722 GHz at slow
NMOS, fast PMOS, high MIM, 1.98 V and 85 C. The bands bench at ss_cold puts
the least overlap in bands 0000 to 0011, which bank A alone tunes, and the
largest KV in the bands that enable bank B or C (codes 0100, 1000 and 1100).
Three attempts were made after the one of section 7.4, each run with the
band-ends bench at the two crossings and the bands bench at ss_cold, all on
the extracted core.

The figures are given in the table below. The first crossing is fast NMOS,
slow PMOS, low MIM, 1.62 V and -40 C, the second slow NMOS, fast PMOS, high
MIM, 1.98 V and 85 C.

=============================  =========  =========  =========  =========  =========
Design                         f_low at   f_high at  Overlap    KV at      KV at
                               first      second     ss_cold    ss_cold    first
                               (GHz)      (GHz)      (MHz)      (MHz/V)    (MHz/V)
=============================  =========  =========  =========  =========  =========
Section 8.4                    2.369      2.722      17.8       111.1      114.7
Unit +10%, A +10%, B and C     2.318      2.707      17.9       109.0      114.8
-15 and -20%
Then unit +8%, A +4%, padding  2.277      2.6996     15.8       111.5      117.9
2.6 um
=============================  =========  =========  =========  =========  =========

The second row was kept until section 8.6: the array unit was 9.35 um with an
88.1 um switch, bank A had 51.3 um slices and a 28.85 um coupling MIM, bank B
12.8 um slices and a 14.57 um MIM, and bank C 6.84 um slices and a 10.6 um
MIM. A larger step lowers band 1111, and a wider bank A keeps the overlap of
the bands that only it tunes, while the smaller banks B and C hold KV where
they are enabled. The third row met the bottom band at the first crossing
but left band 0000 0.4 MHz short of 2.70 GHz at the second (the off-state
capacitance of the larger units and bank A's floor both lower it), with the
overlap at ss_cold 0.8 MHz inside its limit, so it was not kept. Padding
smaller than about 2.5 um also broke the layout script's bottom-plate
contact (LVS found the plate open), so 2.6 um was the least that it drew.

The two crossings pull the plan from opposite ends, and with the pair's
capacitance about half of the tank's at band 0000 (section 8.4) the array and
varactor cannot widen the range further without raising KV at 1.62 V and -40
C past its limit. The crossing row coverage_low therefore stays open at
2.318 GHz.

8.6 Band 1111 at slow MOS with low MIM
---------------------------------------

The crossings of section 8.5 pair low MIM only with the skewed libraries. At
slow MOS with low MIM and resistors, 1.62 V and -40 C (crossing
ss_low_cold), where the array and padding lose capacitance and the slow PMOS
slices give their least, band 1111 started at 2.3157 GHz at VTUNE 0.2 V,
against the specification's 2.30 GHz. The unskewed corners then held band
0000 with at least 47 MHz to spare (2.747 GHz at ff, 1.98 V, 85 C with high
MIM), and fs_high_hot, which no row of the specification names, with 7 MHz.

With low MIM the 15 closed units a side give about 1.18 pF, and band 1111
needed about 42 fF more to reach 2.295 GHz. A 4.1% larger unit adds 49 fF
there and about 13.5 fF of off-state capacitance at band 0000. The overlap
and band-search effects were estimated first by scaling the step and fixed
capacitance of the model's ss_cold parameter file and running the search on
it. Two changes were run, each on the extracted core with the band-ends
bench at the crossings and the bands and model benches at ss_cold, through
``signoff sim`` on scratch copies of the configurations with a fourth
crossing at ff, 1.98 V, 85 C with high MIM (ff_high_hot).

1. The unit MIM from 9.35 to 9.54 um, the switch from 88.1 to 91.7 um and
   the drain resistor from 43.5 to 41.8 um (same drain time constant), and
   bank A 2% wider (slices 52.3 um, coupling MIM 29.14 um).
2. The first change with the unit a further 1.5% larger (MIM 9.61 um,
   switch 93.0 um, resistor 41.2 um) and the padding from 3 to 2.6 um, the
   least that the layout script draws.

The figures are given in the table below. Those of the design before come
from the last clean-clone run, except at ss_low_cold and ff_high_hot, which
were read with the band-ends bench outside the project's configurations.

==============================  ========  ========  ========
Figure                          Before    First     Second
==============================  ========  ========  ========
f_low, ss_low_cold (GHz)        2.3157    2.2932    2.2891
f_low, sf_low_cold (GHz)        2.318     2.2946    2.2905
f_high, ff_high_hot (GHz)       2.747     2.7365    2.7416
f_high, fs_high_hot (GHz)       2.707     2.6959    2.7004
f_high, ss_cold (GHz)           2.855     2.842     2.8475
Overlap, ss_cold (MHz)          17.9      16.77     16.09
KV, ss_cold (MHz/V)             109       109.06    110.04
KV, sf_low_cold (MHz/V)         114.8     115.39    115.89
band_search misses, ss_cold     1         1         0
Least slope, ss_cold (MHz/V)    -6.7      -6.81     -6.81
Least slope, sf_low_cold        -3.8      -4.09     -4.00
Amplitude, fs_high_hot (V)      0.674     0.660     0.657
Midstep, fs_high_hot (MHz)      20.75     19.69     19.07
Device voltage, ss_high_cold    2.338     2.3357    2.3358
==============================  ========  ========  ========

The second change is kept. Both met the bottom band at both low-MIM
crossings, but the first lowered band 0000 below 2.70 GHz at fs_high_hot.
The least slope at sf_low_cold is 5% worse and the other open figures are
within 2% of the design before. Every margin is thin: band 1111 lies 7 to 11
MHz below 2.30 GHz at the low-MIM crossings, the overlap at ss_cold is 1.1
MHz above its limit and band 0000 at fs_high_hot 0.4 MHz above it. The
search at ss_cold found every target on this design, but inside 0.5 to 1.3 V
the top bands there still leave gaps of 5 to 7 MHz, and on the scaled
parameter file a change of a few fF or 0.5% of the step moved the count
between 0 and 4 misses, so that result rests on where the gaps fall on the 10
MHz grid of targets.

9 Block benches at the crossings
================================

The bias, drive and core blocks were each run alone at the crossings that the
specification's ranges allow, once a corner, with their shortest benches in
``characterize/``. Every figure in this section comes from one of those block
benches at the named corner, on the schematic netlists, unless a table or
paragraph names the extracted core or another run. The buffer was run the
same way earlier (section 2.9).

A run is started with ``make -C characterize BUILD=DIR NETLISTS=DIR
CORNER=NAME LEVELS="..." bench``. The Makefile writes a ``corner.lib`` with
the same model includes as the sign-off header, together with ``.temp`` and
``.param vdd``. The core benches take mid, lvl0 to lvl3 and voff from the
bias bench of the same corner (``LEVELS``) as ideal sources. Without
``LEVELS`` they keep their own levels, and at tt they print what they printed
before.

The corners are given in the table below. Note that the kit's fs library
holds slow NMOS with fast PMOS and its sf library the reverse. ss_low_cold
has exactly the settings of the locked ss_cold, so one run serves both.

.. list-table:: Corners of the block runs
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors and MIM
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - fs_low_cold
     - slow NMOS, fast PMOS
     - 1.62
     - -40
     - low
   * - sf_low_cold
     - fast NMOS, slow PMOS
     - 1.62
     - -40
     - low
   * - sf_high_hot
     - fast NMOS, slow PMOS
     - 1.98
     - 85
     - high
   * - fs_high_hot
     - slow NMOS, fast PMOS
     - 1.98
     - 85
     - high
   * - ss_high_cold
     - slow
     - 1.98
     - -40
     - typical
   * - ff_low_hot
     - fast
     - 1.62
     - 85
     - low
   * - ss_cold (ss_low_cold)
     - slow
     - 1.62
     - -40
     - high
   * - ff_hot
     - fast
     - 1.98
     - 85
     - low

9.1 Bias
--------

``bias_wake`` releases pd at 100 ns and loads the bias cell with the tail
device and estimated level, mid and voff wiring. Its figures at each corner
are given in the table below. Settling is the last exit from a band of 20 mV
around the final value (5% for vbn), counted from the release.

.. list-table:: vco_bias, schematic, bias_wake bench
   :header-rows: 1

   * - Corner
     - lvl0 to lvl3 (V)
     - Replica Vsg (V)
     - Steps (V)
     - lvl3 below vdd (V)
     - Slowest level to 20 mV (ns)
     - vbn to 5% (ns)
     - mid, voff (V)
     - Active current (uA)
     - Power-down current (nA)
   * - tt
     - 0.857, 1.166, 1.480, 1.733
     - 0.513
     - 0.309, 0.314, 0.253
     - 0.067
     - 42.5 (lvl3)
     - 5.6
     - 0.896, 1.035
     - 151
     - 0.13
   * - fs_low_cold
     - 0.760, 1.039, 1.324, 1.558
     - 0.484
     - 0.279, 0.284, 0.235
     - 0.062
     - 36.2 (lvl3)
     - 6.2
     - 0.805, 0.829
     - 148
     - 0.04
   * - sf_low_cold
     - 1.038, 1.314, 1.557, 1.620
     - 0.767
     - 0.276, 0.243, 0.063
     - 0.000
     - 115.2 (lvl2)
     - 9.3
     - 0.804, 0.877
     - 148
     - 0.05
   * - sf_high_hot
     - 0.964, 1.302, 1.647, 1.916
     - 0.556
     - 0.339, 0.344, 0.269
     - 0.064
     - 47.1 (lvl3)
     - 5.4
     - 0.986, 1.234
     - 152
     - 5.14
   * - fs_high_hot
     - 0.675, 1.013, 1.358, 1.689
     - 0.282
     - 0.338, 0.345, 0.331
     - 0.291
     - 104.2 (lvl3)
     - 5.3
     - 0.987, 1.184
     - 150
     - 0.67
   * - ss_high_cold
     - 1.086, 1.431, 1.778, 1.975
     - 0.717
     - 0.345, 0.347, 0.197
     - 0.005
     - 28.5 (lvl0)
     - 5.4
     - 0.986, 1.113
     - 155
     - 0.12
   * - ff_low_hot
     - 0.644, 0.917, 1.197, 1.452
     - 0.331
     - 0.273, 0.279, 0.255
     - 0.168
     - 58.6 (lvl3)
     - 10.0
     - 0.805, 0.947
     - 156
     - 4.68
   * - ss_cold (ss_low_cold)
     - 0.988, 1.265, 1.527, 1.619
     - 0.717
     - 0.277, 0.262, 0.092
     - 0.001
     - 44.3 (lvl2)
     - 6.7
     - 0.806, 0.843
     - 125
     - 0.04
   * - ff_hot
     - 0.732, 1.070, 1.416, 1.744
     - 0.331
     - 0.338, 0.346, 0.328
     - 0.236
     - 63.8 (lvl3)
     - 5.1
     - 0.986, 1.218
     - 177
     - 8.28

The tail gate settles within 5% in 10.0 ns or less at every corner, against
the plan's 20 ns. In power-down every output stays within 1 uV of ground and
the cell draws 5.1 nA at most at the crossings (8.3 nA at ff_hot), well
inside the 0.5 uA of bias and drivers. The active current of 125 to 177 uA
is above the plan's 0.1 mA, as section 6.1 records. mid stays within 6 mV of
vdd/2, and voff lies between 0.7 V and vdd - 0.6 V at every corner, with the
least room at ff_low_hot (0.947 V against 1.02 V).

At 1.62 V and -40 C with slow PMOS the replica's Vsg rises to 0.72 V
(ss_cold) and 0.77 V (sf_low_cold), lvl3 sits on vdd, and the top step
shrinks to 0.092 and 0.063 V. This is the compression of section 7.3, and
the crossings' kv row carries it. At ss_high_cold lvl3 is only 5 mV below
1.98 V, which bears on the oxide stress of section 7.5.

The levels miss their settling aim at two crossings. lvl2 takes 115.2 ns and
lvl1 76.0 ns at sf_low_cold, and lvl3 104.2 ns at fs_high_hot, against 32 to
43 ns at typical and the plan's 10 ns time constants. The level waveforms
of a copy of the bench show two causes.

1. At sf_low_cold the precharge window ends with lvl0 to lvl2 all near
   0.94 V. lvl1 and lvl2 then rise at about 6 mV/ns, the slew of their 10 uA
   sources into about 1.6 pF, so lvl2 is still 0.30 V low 60 ns after the
   release and 66 mV low at 100 ns.
2. At fs_high_hot the precharge carries lvl3 to 1.97 V, 0.28 V above its
   level of 1.689 V. lvl3 falls back through its follower, whose current
   dies away as the level nears its final value.

The whole VCO was therefore run through ``benches/wake.sp`` at these two
corners and at tt, on the same schematic netlists and model includes,
assembled outside the sign-off with seed 1. The worst of codes 0000 and 1111
is given below. Both crossings hold the specification's 100 ns, so the slow
levels are listed here and not mended.

.. list-table:: Wake-up of the whole VCO, schematic, wake bench
   :header-rows: 1

   * - Corner
     - 90% amplitude (ns)
     - Frequency within 0.5% (ns)
   * - tt
     - 9.9
     - 46.0
   * - sf_low_cold
     - 9.1
     - 27.7
   * - fs_high_hot
     - 12.6
     - 55.9

9.2 Drive
---------

``drive_edges`` releases pd at 100 ns and steps the code through 0000, 1111,
0000, 0111 and 1000. Its array load is an estimate of 70 um switches with 20
kOhm and 30 fF on each unit's drain. The array now has 83.9 um switches, 43.5
um of res_high_po (about 40 kOhm) and a MIM of about 165 fF on each drain, so
a copy of the bench with the core's own capbank as its load, tank nodes held
at vdd/2, was run at the same corners. Both are given in the table below.
Edges are 10 to 90%, and the drain settling is that of a bit-3 unit to 95% of
its level after 1111 to 0000 and after the release.

.. list-table:: vco_drive, schematic, drive_edges bench and its copy with the array as load
   :header-rows: 1

   * - Corner
     - sw3 rise, fall (ps)
     - sw0 rise, fall (ps)
     - Open drain (V)
     - Least voff after 1111 to 0000 (V)
     - Drain to 95%, code change and wake (ns)
     - Power-down current (nA)
     - With array: slowest rise, fall (ps)
     - With array: least voff (V)
     - With array: drain to 95% (ns)
   * - tt
     - 140, 132
     - 145, 141
     - 1.035
     - 0.371
     - 11.6, 12.8
     - 0.09
     - 160, 160
     - 0.542
     - 61, 61
   * - fs_low_cold
     - 149, 134
     - 158, 142
     - 0.829
     - 0.301
     - 13.7, 14.4
     - 0.07
     - 176, 160
     - 0.417
     - 52, 52
   * - sf_low_cold
     - 189, 139
     - 199, 146
     - 0.877
     - 0.332
     - 11.5, 12.1
     - 0.07
     - 227, 163
     - 0.456
     - 48, 48
   * - sf_high_hot
     - 138, 134
     - 141, 143
     - 1.234
     - 0.440
     - 10.2, 11.8
     - 1.07
     - 156, 161
     - 0.669
     - 72, 72
   * - fs_high_hot
     - 130, 136
     - 135, 147
     - 1.184
     - 0.416
     - 12.1, 13.8
     - 0.66
     - 148, 167
     - 0.621
     - 76, 76
   * - ss_high_cold
     - 120, 118
     - 125, 125
     - 1.113
     - 0.463
     - 10.0, 11.0
     - 0.11
     - 138, 142
     - 0.623
     - 52, 52
   * - ff_low_hot
     - 162, 152
     - 163, 164
     - 0.947
     - 0.300
     - 13.8, 14.7
     - 1.00
     - 181, 185
     - 0.443
     - 59, 58
   * - ss_cold (ss_low_cold)
     - 180, 150
     - 190, 160
     - 0.843
     - 0.294
     - 14.2, 15.5
     - 0.07
     - 214, 179
     - 0.448
     - 76, 75
   * - ff_hot
     - 129, 131
     - 127, 142
     - 1.218
     - 0.450
     - 10.1, 11.1
     - 1.30
     - 141, 161
     - 0.616
     - 49, 49

With the estimated load every switch-gate edge is under 200 ps, the slowest
being the sw0 rise at sf_low_cold (199 ps). With the array as load the
rising edges reach 227 ps at sf_low_cold and 214 ps at ss_cold, past the
plan's 200 ps. The rising edge is driven by the pfet_01v8 of the last
stage, slowest at slow PMOS, 1.62 V and -40 C, and the real gate load is 20%
above the bench's. No specification row depends on it, since the band search
waits 80 ns after each code change, but the miss is listed.

The off lines of open bits sit on voff and those of set bits within 1.2 uV
of ground. In power-down every switch gate and off line is within 5 nV of
ground, the bank enables hold banks B and C off, and the drive draws 1.3 nA
at most (ff_hot).

The switch drains are slow at every corner, typical included. On the array
they reach 95% of their level 48 to 76 ns after a code change or the release
(61 ns at typical), against 10 to 16 ns on the estimated load and the plan's
10 ns time constant. A waveform at typical shows the cause. Charging the 30
drains takes about 0.5 V off voff at once, and voff then creeps back through
its follower, 68 mV low after 40 ns and 13 mV low after 100 ns, with the
drains some 10 ns behind it. The wake runs of section 9.1 include the array
and hold. Note also that voff falls to 0.42 to 0.67 V on the array after a
code change, so open drains sit below the plan's 0.7 V for some tens of ns.
The device-voltage bench looks only at steady state.

9.3 Core
--------

``core_ac`` reads the core's differential admittance at 2.5 GHz, first with
the tail off and then at VTUNE 0.5, 0.9 and 1.3 V, for codes 0000 and 1111.
``core_tran`` runs the core with the coil (tc1 3.9e-3) after a current kick
and reads frequency and amplitude over 20 cycles after 20 ns, at VTUNE 0.5
and 1.3 V. The buffer is 25 fF a tank side in both. Both benches were run on
the schematic netlist with the padding at 7.72 um a side, and then on the
merged extraction of the drawn core, whose padding is re-sized for its wiring
and which the sign-off now simulates. In the tables below the core G is the
worst of the three VTUNE points. The margin is -G over the coil's parallel
loss at the small-signal resonance and the corner's temperature, and the tank
starts when it exceeds 1. The resonance is that of the core's capacitance at
VTUNE 0.9 V with 2 nH. The amplitudes are the least and largest of the four
transient points.

.. list-table:: vco_core, schematic, core_ac and core_tran benches
   :header-rows: 1

   * - Corner
     - Coil loss at 2.5 GHz (mS)
     - Core G, 0000 and 1111 (mS)
     - Margin, 0000 and 1111
     - Resonance at VTUNE 0.9 V, 0000 and 1111 (GHz)
     - Tail current (mA)
     - Tail drain (V)
     - 0000 at VTUNE 1.3 V (GHz)
     - 1111 at VTUNE 0.5 V (GHz)
     - Least amplitude (V)
     - Largest amplitude (V)
   * - tt
     - 3.15
     - -20.6, -20.3
     - 9.54, 5.58
     - 3.024, 2.322
     - 4.09
     - 0.509
     - 2.876
     - 2.262
     - 1.084
     - 1.311
   * - fs_low_cold
     - 2.34
     - -23.6, -23.5
     - 14.86, 9.44
     - 3.034, 2.422
     - 4.08
     - 0.310
     - 2.823
     - 2.314
     - 1.248
     - 1.390
   * - sf_low_cold
     - 2.34
     - -23.3, -23.2
     - 17.36, 10.12
     - 3.304, 2.525
     - 3.66
     - 0.181
     - 3.034
     - 2.395
     - 1.399
     - 1.537
   * - sf_high_hot
     - 3.84
     - -18.5, -18.1
     - 6.97, 3.75
     - 3.015, 2.227
     - 4.07
     - 0.696
     - 2.909
     - 2.196
     - 0.927
     - 1.253
   * - fs_high_hot
     - 3.84
     - -17.7, -17.2
     - 6.07, 3.45
     - 2.880, 2.191
     - 4.26
     - 0.821
     - 2.743
     - 2.128
     - 0.752
     - 1.060
   * - ss_high_cold
     - 2.34
     - -25.1, -24.9
     - 16.19, 9.38
     - 3.075, 2.346
     - 4.18
     - 0.433
     - 2.894
     - 2.273
     - 1.419
     - 1.600
   * - ff_low_hot
     - 3.84
     - -16.9, -16.6
     - 6.51, 4.02
     - 3.049, 2.409
     - 4.03
     - 0.573
     - 2.871
     - 2.313
     - 0.838
     - 1.062
   * - ss_cold (ss_low_cold)
     - 2.34
     - -22.1, -21.8
     - 14.51, 7.82
     - 3.097, 2.289
     - 3.49
     - 0.131
     - 2.881
     - 2.210
     - 1.318
     - 1.526
   * - ff_hot
     - 3.84
     - -17.6, -17.4
     - 6.71, 4.15
     - 3.035, 2.393
     - 4.19
     - 0.906
     - 2.857
     - 2.302
     - 0.866
     - 1.091

The same benches on the merged extraction of the drawn core give the figures
below. The extraction names the pair's tail node ``xpair_tail`` instead of
``xpair.tail``, so a copy of ``core_ac`` with that one name changed was used.

.. list-table:: vco_core, extracted, core_ac and core_tran benches
   :header-rows: 1

   * - Corner
     - Coil loss at 2.5 GHz (mS)
     - Core G, 0000 and 1111 (mS)
     - Margin, 0000 and 1111
     - Resonance at VTUNE 0.9 V, 0000 and 1111 (GHz)
     - Tail current (mA)
     - Tail drain (V)
     - 0000 at VTUNE 1.3 V (GHz)
     - 1111 at VTUNE 0.5 V (GHz)
     - Least amplitude (V)
     - Largest amplitude (V)
   * - tt
     - 3.15
     - -20.2, -19.8
     - 8.90, 5.40
     - 2.949, 2.313
     - 4.06
     - 0.508
     - 2.823
     - 2.260
     - 1.070
     - 1.295
   * - fs_low_cold
     - 2.34
     - -23.1, -22.9
     - 13.64, 9.01
     - 2.939, 2.397
     - 4.05
     - 0.309
     - 2.766
     - 2.302
     - 1.233
     - 1.369
   * - sf_low_cold
     - 2.34
     - -22.8, -22.6
     - 15.70, 9.64
     - 3.175, 2.496
     - 3.63
     - 0.180
     - 2.942
     - 2.377
     - 1.378
     - 1.524
   * - sf_high_hot
     - 3.84
     - -18.2, -17.6
     - 6.61, 3.67
     - 2.963, 2.232
     - 4.05
     - 0.695
     - 2.868
     - 2.205
     - 0.918
     - 1.240
   * - fs_high_hot
     - 3.84
     - -17.3, -16.7
     - 5.78, 3.37
     - 2.837, 2.195
     - 4.23
     - 0.820
     - 2.716
     - 2.137
     - 0.745
     - 1.045
   * - ss_high_cold
     - 2.34
     - -24.5, -24.2
     - 15.05, 9.07
     - 2.998, 2.337
     - 4.14
     - 0.432
     - 2.841
     - 2.271
     - 1.399
     - 1.585
   * - ff_low_hot
     - 3.84
     - -16.6, -16.2
     - 5.98, 3.85
     - 2.950, 2.385
     - 4.01
     - 0.572
     - 2.800
     - 2.299
     - 0.822
     - 1.035
   * - ss_cold (ss_low_cold)
     - 2.34
     - -21.7, -21.2
     - 13.70, 7.63
     - 3.041, 2.292
     - 3.45
     - 0.130
     - 2.845
     - 2.218
     - 1.301
     - 1.519
   * - ff_hot
     - 3.84
     - -17.3, -17.0
     - 6.17, 3.98
     - 2.937, 2.371
     - 4.16
     - 0.905
     - 2.789
     - 2.289
     - 0.849
     - 1.063


The core starts at every corner. The least margin is 3.45 on the schematic
and 3.37 on the extraction, both at fs_high_hot in band 1111, against 5.58
and 5.40 at typical. This margin is not the startup row's figure, which
counts every load and the pairs' output conductance at band 1111's own
frequency (``benches/startup.sp``, not run here). At 1.62 V and -40 C with
slow PMOS the tail drain falls to 0.13 V (ss_cold) and 0.18 V (sf_low_cold)
and the tail current to about 3.5 and 3.6 mA, as the plan expects for that
stack.

The least amplitude is 0.752 V on the schematic and 0.745 V on the
extraction, at fs_high_hot in band 1111, against the specification's 0.6 V.
The largest is 1.600 and 1.585 V at ss_high_cold, which feeds the
device-voltage miss already listed for that corner.

On the extraction band 0000 at VTUNE 1.3 V stays at or above 2.716 GHz
(fs_high_hot, 3.8% below typical). Band 1111 at VTUNE 0.5 V runs at
2.377 GHz at sf_low_cold (5.2% above typical), above the plan's 2.30 GHz.
This matches the coverage miss already listed for the crossings. At
fs_low_cold it reads 2.302 GHz, and at ff_low_hot and ff_hot 2.299 and
2.289 GHz, all within 11 MHz of the limit on a core with an estimated
buffer load, so the whole VCO's search-window figure must decide them. The
schematic with its larger padding reads band 0000 27 to 92 MHz higher and
band 1111 within 18 MHz of the extraction.

9.4 Misses
----------

The block figures that miss a budget at a crossing are listed in the table
below. None was mended in the circuit.

.. list-table:: Misses of the block benches at the crossings
   :header-rows: 1

   * - Block
     - Corner
     - Figure
     - Budget
     - Effect seen
   * - vco_bias
     - sf_low_cold
     - lvl2 to 20 mV in 115.2 ns, lvl1 in 76.0 ns (schematic)
     - 10 ns time constants, frequency within 0.5% by 70 ns
     - none, the whole VCO settles in frequency in 27.7 ns
   * - vco_bias
     - fs_high_hot
     - lvl3 to 20 mV in 104.2 ns (schematic)
     - as above
     - none, 55.9 ns in the whole VCO
   * - vco_drive
     - sf_low_cold, ss_cold
     - switch-gate rise 227 and 214 ps with the array as load (schematic)
     - 200 ps
     - none on a specification row
   * - vco_drive
     - every corner, tt included
     - array drains to 95% in 48 to 76 ns (schematic)
     - 10 ns time constant
     - none in the wake runs
   * - vco_core
     - sf_low_cold
     - band 1111 at VTUNE 0.5 V at 2.377 GHz (extracted)
     - 2.30 GHz
     - the listed coverage miss of the crossings
   * - vco_core
     - fs_low_cold
     - band 1111 at VTUNE 0.5 V at 2.302 GHz (extracted)
     - 2.30 GHz
     - to be decided on the whole VCO

9.5 What was not run
--------------------

Each bench ran once at each corner, with no mismatch. The bias and drive
netlists are those of the committed schematics, which the re-sized padding
did not change, and later changes to the bias cell's level bypass and
precharge devices are not in these figures. The core benches hold the levels
on ideal sources at their settled values, feed VTUNE without its 1 kOhm
source and model the buffer as 25 fF a side, so they print no level ripple
and no device voltages. The bias bench loads each level with an estimated 300
fF and no varactor current, so it prints no ripple either. No ``.noise`` and
no startup, bands, ends or voltages bench was run here. The whole VCO ran
only the wake bench, only at tt, sf_low_cold and fs_high_hot, and with the
schematic of the core and its earlier padding. The drive bench with the array
as load is a copy kept outside the project, and ``drive_edges`` itself still
carries the estimated load.

10 Model and band search
========================

10.1 Model read from a pure sine
--------------------------------

The first parameter files came from the macro driven by a pure differential
sine at the tank amplitude, and the model then read 1.2% away from the
transistors even at code 0000 at typical. The oscillating tank carries 6 to
9% of third harmonic, and the capacitance that the core presents depends on
it. The drive is now solved by harmonic balance against the coil model: the
fundamental's real current cancels the coil loss, which sets the amplitude,
and the 3rd, 5th and 7th harmonics of the drive are chosen so that their
currents flow in the coil alone. The reactive fundamental current gives the
capacitance, and the model's own equation the frequency for the next pass.
Replaying the transistor VCO's own waveform through the same deck gave its
capacitance to 0.03%. The model bench (``signoff sim signoff/vco.toml model``,
one corner a run, extracted core) then read the errors below against the
whole VCO at VTUNE vdd/2.

=======  ========  ========  ========  ========
Corner   0000      0101      1010      1111
=======  ========  ========  ========  ========
tt       +0.022%   -0.049%   +0.013%   +0.158%
ss_cold  +0.004%   -0.097%   -0.031%   +0.075%
ff_hot   +0.017%   -0.036%   +0.029%   +0.183%
=======  ========  ========  ========  ========

The largest error is at code 1111, where the sum of single-bit steps leaves
out the change of the core's capacitance with the lower amplitude.

10.2 Band search at the supply ends
-----------------------------------

The same runs put the search on the model for the 41 targets. It missed one
target at ss_cold and one at ff_hot. At ss_cold the top of band 0011 is flat
near 2.685 GHz above about 1.1 V of VTUNE (section 7.9) and band 0010 starts
near 2.693 GHz at 0.5 V, so no band holds 2.69 GHz inside 0.5 to 1.3 V, and
the search gives 0011. At ff_hot the target 2.66 GHz takes code 0011, the
nearer band at mid-rail (0.99 V), which needs 1.310 V, while band 0010 would
hold it at about 0.70 V. A transistor run of code 0011 at 1.3 V read
2.65885 GHz, so the miss is the circuit's and not the model's.

A last comparison that keeps the faster of the two codes unless the slower
one is nearer by more than 4 counts was tried on the same parameter files
(search bench only). It mended ff_hot but gave two misses at ss_cold (2.640
GHz then needs 0.498 V in band 0011), so it was not kept. At 1.62 V the
search window holds only 0.31 V below mid-rail and the top of the curve is
flat above it, so the overlap of the bands inside the search window is what
limits the row there. The band_search row stays open.

The ff_hot miss is a near tie. On the model at ff_hot the target 2.66 GHz
lies 19.2 MHz below band 0010 at mid-rail and 20.0 MHz above band 0011, half
a count apart in a 1024-cycle window (1.5625 MHz a count), and the last
comparison gave ties to the code of the successive approximation. A second
attempt gave a tie to the faster code instead, whose VTUNE moves down from
mid-rail, where the window leaves 0.49 V at 1.98 V against 0.31 V above. On
the parameter files of one-corner runs it read 0 misses at ff_hot, but the
clean-clone run, whose model has the wake delay of section 10.3, read 1
again: the later wake moves the phase of clk_div against the window, the
counts then read 12 and 13 in place of a tie, and 0011 is kept. Swept over
13 phases of clk_div on that model (Icarus only), 13 of 17 phases missed.

The rule now kept is the third search attempt: the faster code is kept
unless the slower one is nearer by more than one count. On the parameter
files of the clean-clone run the search bench reads 0, 1 and 0 misses and a
worst excursion of 0.255, 0.81 (the clamped miss) and 0.286 V at tt,
ss_cold and ff_hot, and a margin of one or two counts gave 0 misses at
ff_hot over the 13 phases. The logic bench reads 0 failures. A first form of
the tie rule compared the two distances from the target in the deciding
cycle, and the flow (slow corner, 5% derate) then missed setup by 0.20 ns on
the path from the target port through both subtractions to code[0]. The
distance of each count is now registered when the count is taken, and with
the one-count margin the flow reads 0.81 ns of setup slack and 0.12 ns of
hold slack (one-corner run).

The ss_cold miss is not the search's. A scan of the same ss_cold model over
VTUNE (every code, 0.5 to 1.3 V in 1 mV steps, in a scratch Python copy of
the model's equations) finds no band that holds 2.69 GHz: band 0011 ends at
2.6858 GHz, flat from 1.2 V, and band 0010 starts at 2.6918 GHz at 0.5 V. A
band-plan attempt changed the band plan on the model alone, by scaling its
tables. Every array step 3% smaller closes the gap, and so do the three
varactor tables (each bank's change from mid-rail) 10% larger, though not 5%
larger. Neither was carried to the circuit. On the same model the smaller
step raises band 1111 at 0.2 V by 0.57%, which at the crossing where that
band already misses coverage_low by 18 MHz (section 8.5) would be some 13 MHz
more. The larger tables would take KV at that crossing from 114.8 to about
126 MHz/V against the limit of 120. Inside the kv and coverage limits
the band plan leaves this 6 MHz gap at 1.62 V and -40 C, where the top of
the curve is flat (section 7.9). Inside the window the top four pairs of
adjacent bands do not overlap at ss_cold (gaps of 0.18 to 6.7 MHz), and two
of the gaps lie inside 2.30 to 2.70 GHz. The second, 2.6400 to 2.6402 GHz,
holds no target, but 2.640 GHz is held by band 0100 at 1.2995 V, 0.5 mV
inside the window. In this analysis
band_search at ss_cold was out of reach with that varactor bias and band
plan.

The band plan of section 8.6 (array unit 2.8% and bank A 2% wider, for band
1111 at the low-MIM crossing) also closes this gap on the model. The model bench (``signoff
sim`` at tt, ss_cold and ff_hot, extracted core, on the netlists of that band
plan) read 0 misses at each corner, with the worst VTUNE excursion from
mid-rail 0.317, 0.427 and 0.277 V, so the band_search row is met.

The transistors do not show the same overlap. On the bands bench of the
clean-clone run of section 11.5 (extracted core, VTUNE in 0.1 V steps), eleven
of the fifteen pairs of adjacent bands at ss_cold do not overlap inside 0.5
to 1.3 V, with gaps of 1.6 to 14.5 MHz, and the targets 2.53, 2.63 and 2.68
GHz lie in gaps (2.5263 to 2.5309, 2.6226 to 2.6311 and 2.6726 to 2.6844
GHz). At tt and ff_hot every pair overlaps inside the window, by at least
2.7 and 5.5 MHz. So the model's 0 misses at ss_cold rest on its varactor
tables away from mid-rail, which no run compares with the transistors
(design review, M2), and the search on the circuit at ss_cold is not shown
to meet every target.


10.3 Wake delay of the model
----------------------------

The model's wake_delay_s first held only the tail gate's settling and the
envelope's growth, 16.7, 18.2 and 11.9 ns at tt, ss_cold and ff_hot, while
the wake bench reads 45 to 59 ns, set by the slice levels and the array's
drain bias. It now also takes the settling of the tank capacitance within 1%
in a run of the macro under each code's balanced drive, at codes 0000 and
1111. Runs of 150 ns cut off a slow tail and read 47.7, 49.6 and 43.0 ns;
scratch runs of 500 ns at tt and ss_cold showed it, and the runs are now 300
ns. In the clean-clone run of section 11.5 (bias cell of section 6.3) the
model bench gives 51.17, 55.48 and 45.66 ns at tt, ss_cold and ff_hot
(extracted core), and the wake bench on the whole VCO 50.61, 56.38 and
44.23 ns, so the model is 0.6 and 1.4 ns late at tt and ff_hot and 0.9 ns
early at ss_cold. Before that cell the model was 1.0 to 2.8 ns late. Earlier
development runs of the wake bench had read 53.4, 58.9 and 45.2 ns. The
difference was not traced; the drive holds the full swing from the release,
which the oscillator does not.

11 CI run time
==============

11.1 The model fault ran alone for half an hour
-----------------------------------------------

The clean-clone run of the model and band search of section 10 passed in
4767 s. Sign-off
runs each planted fault's row alone, one process at a time, so the fault
that enlarged every array unit, aimed at midstep_overlap (ten mismatch
samples at three corners), added about 30 minutes after the main run. That
fault scaled every array step alike, so the core's mid-code step ratio did
not see it. It is replaced by a slip that the short row does see: bit 3 given
seven units a side in both the schematic and the layout's slot map. LVS
passes on it (run on a patched copy), and the core_array bench at tt reads a
mid-code step ratio of -0.002 against 0.95 to 1.05, in seconds.

11.2 Throughput of the machine
------------------------------

Identical 60 ns runs of the whole VCO at tt (one code of the bands bench,
extracted core) were started in groups on the 8-core machine. Each run
takes 14.5 to 16.7 s alone.

=========  ===================  ===========================
Runs       Seconds each          Throughput (runs alone)
=========  ===================  ===========================
1          14.5 to 16.7          1
2          19.0 to 20.4          1.4
3          18.4 to 20.8          2.1
4          18.0 to 22.1          2.8
5          28.8 to 32.4          2.3
6          38.9 to 45.7          2.0
8          93 to 120             1.2
=========  ===================  ===========================

The runs were repeated three times at 8 with the same result, and the
involuntary context switches rose from 34 to about 18,000 a run. In an
earlier clean-clone run the bands bench ran at 0.35 s per simulated ns with
seven other runs beside it, against 0.24 to 0.28 s alone, so the machine
does not always behave so, and the figures above are those of one evening. The configurations still use 8 jobs in all, because
the aim is stated for 8 cores.

11.3 Changes
------------

The midstep bench starts the tank with the current kick of the bands bench
in place of the noise source, whose breakpoints every 100 ps lengthen the
run; at tt the overlap moved by 0.08 MHz. A shorter 1.4 V plateau (35 ns)
was tried and not kept, because band 1000 then read 3.4 MHz low.

11.4 Clean-clone runs
---------------------

With the new fault and the midstep kick, the configurations at 6, 2 and 1
jobs, and the model bench on one ngspice process a corner, the clean-clone
run passed in 2596 s. Its make prefix (unit tests, netlists, layout and
extraction) took about 1.5 minutes. Sign-off starts the benches in the
order of the specification's rows, not in the order of the configuration,
so the bands (21 minutes, 1227 to 1258 s a corner) and midstep benches
started first, then wake, current, powerdown, function and startup, and the
model bench only when the bands had finished. The three model runs then
took 1199 to 1240 s, with only each other beside them for their last 15
minutes, and the run ended about 20 minutes after the bands. The crossings
configuration had finished after 17 minutes and the core's after 3. The
faults took 41 s.

The model bench now runs three ngspice processes a corner, since the cores
are mostly free when it starts. The next clean-clone run (commit 7ca6ef7,
empty HOME) passed in 1962 s: the bands bench took 1171 to 1188 s, the model
bench 603 to 613 s from the bands' end, and the flow, last in the rows'
order, ended a minute after the model. The run still misses the 30-minute
aim by about 3 minutes. The bands bench is the longest single run and the
model cannot start before it ends; splitting its sixteen codes over several
ngspice processes would shorten the run, and was not done.

11.5 Four configurations, and the wake pulses
---------------------------------------------

With the wake-pulse configuration added (24 runs of about 570 ns of the
whole VCO, pulses of 4, 10, 20 and 30 ns) and one more crossing, a
clean-clone run did not end within two hours. The configurations then ran
at 6, 5, 2 and 1 jobs and the model bench three ngspice processes a corner,
so up to about twenty processes shared the eight cores.

The throughput of the machine stops growing at about four ngspice processes
(section 11.2). In a clean-clone run at about nine processes, stopped after
28 minutes, the band-ends
bench took 4 to 4.7 minutes a code at sf_low_cold, and one code at
fs_low_cold took 22 minutes. Started four at a time, the same corners of the
same bench took 2.1 to 2.3 minutes a code, on this design and on the design
before the changes of sections 6.3 and 8.6 alike (526 and 506 s for the four
codes at fs_low_cold), so the circuit had not slowed the runs. A wake-pulse
run took 334 to 347 s with two others beside it. A larger step limit (20 ps)
or a looser reltol (2e-3) changed that by under 4%; a noise source with 1 ns
steps, which has far fewer breakpoints, cut it to 241 s, but it does not
give the start-up noise at the tank frequency, so the bench keeps 100 ps.

Sign-off therefore runs the pulses of 10 and 20 ns (12 runs), and the sweep
of 4 to 30 ns is ``make wake-pulses``. The configurations run at 5, 2, 2 and
1 jobs, close to each one's share of the work. A second clean-clone run on
that split, with the model bench at one ngspice process a corner, was
stopped after 43 minutes: the machine was slower that day, the bands bench
had taken 5 to 6 minutes a code (1.2 minutes in the run of section 11.4)
and would have passed its 80-minute time-out, and the model would have run
about 50 minutes after it. The bands bench now has 60 minutes (120 with
the configuration's patience), and the model bench runs three processes a
corner again, the shorter chain when the cores are shared.

The clean-clone run on that commit (306f8c1, empty HOME) passed in 6266 s on
the same slow day: the core ended after 149 s, the wake pulses after 3590 s
and the crossings after 3928 s, while the bands bench took about 70 minutes
(5 to 6 minutes a code) and the model bench 1232 to 1279 s after the wake
and function benches. The bands bench, one ngspice process a corner for
sixteen codes, is the chain that sets the run; splitting it over several
processes was not done.
