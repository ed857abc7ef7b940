.. ---------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their cover
.. ---------------------------------------------------------------------------

==================================
2.5 GHz LC VCO: design review
==================================

1 Review of the plan
====================

The plan was read against the specification before any design work, by
reviewers who had no part in it and who were given only the requirements and
the plan. Each fault below was shown with a failing case. The table gives the
fix now in the plan and the bench or run that covers it. A cover marked *not
built* names a bench or part that does not exist yet and stands in the
pending list of the sign-off configuration.

.. list-table:: Faults of the first plan
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - pfet_01v8 slices with the well at vdd invert only near VTUNE 1.2 V
       (abs(Vt) about 1.3 V at ss and -40 C), so the top band's KV reaches
       190 to 200 MHz/V or the overlap falls to 8 MHz
     - serious
     - pfet_01v8_lvt slices, gates on VTUNE through 10 kOhm, joined
       terminals on levels that follow mid-rail plus a replica threshold
     - one-slice C-V bench (make target); rows kv, band_overlap;
       band_search *not built*
   * - R2
     - two slices 0.35 V apart give a peak 0.2 V slope 1.5 to 1.65 times
       the mean, 131 MHz/V at ff_hot
     - serious
     - four slices per bank, 0.3 V apart
     - row kv at every corner
   * - R3
     - band ends sized at VTUNE 0.2 and 1.4 V, while the search needs the
       end targets inside 0.5 to 1.3 V; 2.68 to 2.70 GHz and 2.30 GHz miss
       at a 3% spread
     - serious
     - band 0000 at 1.3 V at 2.78 GHz or more, band 1111 at 0.5 V at
       2.233 GHz or less, at typical
     - rows coverage_low, coverage_high; band_search *not built*
   * - R4
     - enabling bank C from its grounded minimum makes the 0011 to 0100
       step 66 fF at mid-rail, so the search needs 0.35 V of the 0.31 V
       left at ff_hot
     - serious
     - a disabled bank holds its gates at mid-rail, so enabling it changes
       only the slope
     - band_search with targets on both sides of each bank boundary
       *not built*
   * - R5
     - coil loss left out: the tank runs 0.62 to 0.9% below 1/sqrt(LC),
       eating the model's 1% agreement
     - serious
     - w^2 = 1/(LC) - (R/L)^2 in the plan and the model
     - model_agreement *not built*
   * - R6
     - the core's capacitance taken at the operating point is 10% off when
       the pairs enter triode at ss_cold
     - serious
     - blocks characterised with a differential sine at the tank amplitude
     - model_agreement at ss_cold and ff_hot *not built*
   * - R7
     - the stack leaves 0.09 V of overdrive for both pairs at ss, 1.62 V,
       -40 C
     - serious
     - wide low-threshold pairs, the tail allowed out of saturation there,
       gain and amplitude shown at the current that remains
     - rows startup and amplitude at ss_cold; tail drain-source voltage
       printed by the function bench
   * - R8
     - the search trusts clk_div: a missing ibias hangs it, a late one
       clears bit 3 for every target
     - serious
     - start only after clk_div has toggled for 8 reference cycles; every
       wait has a timeout that ends in fail
     - logic bench cases *not built*
   * - R9
     - no cell provides band 0000's fixed capacitance, so the VCO would run
       near 2.7 to 4.1 GHz
     - minor
     - the pairs' gate capacitance plus MIM padding in the core
     - row coverage_high
   * - R10
     - the function bench ended in power-down and loaded clk with only a
       divider input
     - minor
     - release and restart at the end; a whole transistor-level
       divide-by-2 as the load
     - rows function_typical and powerdown_typical
   * - R11
     - second-harmonic current of the joined varactor terminals rides 0.1
       to 0.4 V on a 1 kOhm VTUNE source
     - minor
     - joined terminals on the level nodes, each bypassed by about 1 pF
       of MIM
     - level ripple printed by the bands bench: 38 to 53 mV peak-to-peak
       at the three corners, above the 20 mV aim; still open
   * - R12
     - start-up margin sized at exactly 2 falls to 1.95 with the gate-bias
       resistors and the pairs' output conductance
     - minor
     - 28 mS of pair gm with every tank load counted
     - row startup
   * - R13
     - 112 separate start-ups put the bands bench at 17 minutes a corner
     - minor
     - one transient a code with VTUNE stepped inside it
     - CI wall time, recorded in the README: the bands bench still takes
       about 21 minutes a corner

2 Second review
===============

A second reading of the plan and the specification, with no simulation,
gave two more cases.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - the rows that the specification binds on the extracted layout are
       judged on the schematic: 20 fF of drawn wiring beyond the estimate
       drops band 0000 at ss_cold by 16 MHz while coverage_high still passes
     - serious
     - every VCO bench is to simulate the core netlist extracted in the same
       run; the drawn core takes a layout key with C extraction in the
       sign-off configuration
     - every row stays on the pending list as schematic-only until the core
       is drawn *not built*
   * - S2
     - the corner spread is sized only where MOS and MIM errors oppose:
       slow MOS with low MIM leaves band 1111 at about 2.305 GHz at
       VTUNE 0.5 V
     - serious
     - bands runs outside CI at slow MOS with low MIM and fast MOS with
       high MIM, and the array sized from that spread before layout
     - crossing runs *not built*

3 Review of the changed plan
============================

The first transistor-level build changed the plan: the array step grew from
56 to 67.3 fF and the padding shrank to 266 fF for the spread measured at the
process crossings, the varactor gate resistors were halved, the top cell
gained the coil terminals as ports, and the benches' plateaus, time step and
start-up figure were fixed. A fresh reviewer was given only the
specification, the plan and a list of these changes, and reworked them with
numbers, partly from a reconstruction of the band plan from stored runs and
five short ngspice runs. The faults found are listed below.

.. list-table:: Faults of the changed plan
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - at ss_cold the compressed slice levels flatten the tuning curve above
       VTUNE 1.2 V, so bands 0000 to 0011 rise only 21 to 23 MHz from
       mid-rail to 1.3 V, while the larger step needs 27.5 to 30.7 MHz;
       targets near 2.631 and 2.681 GHz pick a band that cannot reach them
     - serious
     - equal 0.30 V level steps at every corner (the second level
       generator, once its mid drift is fixed), or an asymmetric search
     - band_search at ss_cold with 1 MHz targets *not built*; bands at
       ss_cold
   * - C2
     - the least overlap of the resized array is about 19 MHz at ss_cold
       and at fast MOS with high MIM (pairs 0001/0010 and 0010/0011), not
       the 26 MHz quoted for the top pair
     - minor
     - the level fix of C1; overlap printed per pair
     - row band_overlap at every corner; crossings run
   * - C3
     - peak KV reconstructs to 117.5 MHz/V at slow MOS with low MIM, 2%
       from the limit, and a 0.2 V window off the grid can read higher
     - minor
     - flatten the C-V with the level fix, or trim bank A's slope by 5%
     - crossings run; VTUNE in 0.1 V steps at code 0000 *not built*
   * - C4
     - the start-up figure (G_loss - G_running)/G_loss counts the pairs'
       output conductance on the gain side: at ff_hot it reads 3.66 where
       G_m/(G_loss + G_ds) is 2.78, and it reads the loss at the
       small-signal resonance rather than where band 1111 oscillates
     - minor
     - take the loss with the pairs biased, at the oscillation frequency
     - row startup; still open, the figure is the one defined in the bench
   * - C5
     - the 1 kOhm VTUNE source adds to the gate time constant, so a bank A
       gate is still 12 to 13.5% short of a 0.2 V step over the measured
       window; plateaus read 27 to 30 mV low, which is conservative
     - minor
     - count the source in the budget or lengthen the plateaus
     - bands plateaus; still open
   * - C6
     - the CPU budget is about 1.6 times low: 16 min a corner for bands,
       32 min for the 30 midstep runs, 5.4 min a corner for wake
     - minor
     - record the measured times; shorten midstep
     - CI wall time, recorded in the README
   * - C7
     - the band 1111 target of 2.205 GHz assumes a 4.3% spread, while
       +6.0% was measured at slow MOS with low MIM, which needs 2.170 GHz;
       coverage_low misses there at 2.318 GHz
     - serious at the crossing
     - more varactor range per band rather than a larger step
     - crossings run; still open and listed

4 Second round on the landed schematic
======================================

The whole VCO was read as netlists and run at its three locked corners and at
skewed and crossed corners that the specification's ranges allow. The faults
are listed below with the change made and the run that now covers each one.

.. list-table:: Faults of the landed schematic
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - at 1.62 V and -40 C the tuning curve falls at the top of VTUNE (band
       0000 by 0.3 MHz at ss_cold, by 1.8 to 2.4 MHz where the MIM is low),
       and the bands measure took the absolute slope, so a falling step read
       as a small KV
     - serious
     - every slice's well on lvl3 and slices of L 0.35 um (design notes,
       section 7.1); the measure keeps the slope's sign
     - row tuning_slope of the bands bench; the same row at the crossings
   * - D2
     - KV 122 to 127 MHz/V at slow MOS with low MIM, 1.62 V, -40 C, where
       the compressed levels bunch the steps; KV read only on the 0.2 V grid
     - serious
     - levels with equal steps from 10 uA sources, taps at 4/24 to 19/24 of
       vdd, bank A trimmed 9% and bank B 6%; KV over every 0.2 V window
       with VTUNE in 0.1 V steps
     - row kv at the locked corners and the crossings
   * - D3
     - band ends move by about 6%, not 3%: band 0000 reads 2.690 GHz at
       fast NMOS, slow PMOS, high MIM, 1.98 V, 85 C and band 1111 2.322 GHz
       at slow NMOS, fast PMOS, low MIM, 1.62 V, -40 C
     - serious
     - array unit 9.65 um, padding re-sized, band 0000 at 2.849 GHz at 1.4 V
       and band 1111 at 2.159 GHz at 0.2 V at typical (schematic)
     - rows coverage_low and coverage_high of the crossings configuration
   * - D4
     - 2.28 V across the lvl3 slices' oxide, 2.24 V at the buffer's dummy
       output and 2.06 V from gate to bulk of the NMOS pair at 1.98 V and
       -40 C; 0.32 V forward on the dummy output's drains at 1.62 V
     - serious
     - buffer on a resistor-fed digital rail with a divider-input dummy load;
       the varactor and the pair are still over (design notes, section 7.5)
     - device-voltage bench at the crossings; rows device_terminal and
       junction_forward, the first still open
   * - D5
     - the start-up figure counts the pairs' output conductance as gain and
       reads the loss at the small-signal resonance
     - minor
     - negative conductance of the pair devices found in the netlist over
       the tank's loss read where band 1111 oscillates
     - row startup, with a known-answer test of the deck's formula

5 Review of the changed varactor bias
=====================================

The varactor bias, the level generator and the band plan changed for the
faults of section 4. A fresh reviewer was given only the specification and
a description of the changed plan, and checked it with ngspice models of
bank A alone on the kit (no pair, no other banks, no layout). The faults
found are listed below with the response and the run that covers each one.

.. list-table:: Faults of the changed varactor bias
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - lvl3 is pinned at vdd at 1.62 V, so at VTUNE 1.4 V the gate peak
       lies 0.1 V above the wells and bank A's capacitance rises from 1.2 to
       1.4 V (about -18 MHz/V in band 0000 at fast NMOS, slow PMOS, -40 C)
     - serious
     - not fixed. The whole VCO reads +6.4 MHz/V (ss_cold, band-ends
       bench) and -4.2 MHz/V (ss_cold, bands bench), so the top of the curve
       is flat to within the benches' settling error. A gate bias below
       VTUNE by a fixed offset was suggested
     - rows tuning_slope of the bands bench and the crossings, both open
   * - V2
     - bank A spans only about 1.35 array steps, so bands 0000 to 0011
       overlap by about 18 to 20 MHz at typical, 8 MHz at ff_hot, and about
       nothing inside the 0.5 to 1.3 V search window
     - serious
     - the sign-off run then read 8.6 MHz at ss_cold for bands 0000 to
       0011; the array step was cut back by 15% (unit 8.9 um), which gives
       up part of the band plan for the 6% spread
     - row band_overlap at every corner; band_search *not built*
   * - V3
     - at 1.62 V and -40 C lvl2 clips as well as lvl3, so the level steps
       are 0.28, 0.26 and 0.09 V and slices 2 and 3 switch together
     - serious
     - not fixed; the ends runs read 0.278, 0.264 and 0.094 V at ss_cold
     - rows kv at ss_cold (met) and at the crossings (open)
   * - V4
     - the 6% margin is taken at 1.4 and 0.2 V at typical but checked at
       1.3 and 0.5 V at the corners, so it is about 5.4%
     - minor
     - none yet; targets at the search window's edges are the fix
     - band_search *not built*; coverage rows at the crossings
   * - V5
     - slice 3's gate-to-channel voltage is 2.14 V at 1.98 V and -40 C
     - minor
     - same as D4, open (design notes, section 7.5)
     - row device_terminal at the crossings, open
   * - V6
     - the transmission gates that hold banks B and C at mid are 295 kOhm
       at ss, 1.62 V, -40 C, so a disabled bank's gates settle slowly
     - minor
     - not resized; the wake bench reads 57 ns at ss_cold at code 0000
     - rows wake_amplitude and wake_frequency

6 Review of the model, the search and the extracted band plan
=============================================================

A fresh reviewer was given the specification and the changed plan: the
model's parameters taken from runs of the macro with a harmonic-balanced
tank drive, the band search with its kept-code wake, and the band plan and
level bypass re-sized for the extracted core. It ran four whole-VCO
transients of code 0011 (ff_hot at VTUNE 0.99 and 1.3 V, ss_cold at 0.5 and
0.81 V) and Icarus runs of the model and vco_cal. The faults it found are
listed in the table below, with what was done about each.

.. list-table:: Faults of the model, the search and the extracted band plan
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - at ff_hot 2.66 GHz takes code 0011, which needs about 1.31 to 1.32 V,
       because half a step plus one count (21.2 MHz) over the slope above
       mid-rail (57.5 to 62.6 MHz/V) is 0.34 to 0.37 V against 0.31 V; at
       ss_cold no band holds 2.69 GHz inside 0.5 to 1.3 V
     - serious
     - the search rule of N1, and the band plan of section 9, after which
       the model bench reads 0 misses at tt, ss_cold and ff_hot (design
       notes, section 10.2)
     - row band_search
   * - M2
     - the varactor tables are never compared with transistors away from
       mid-rail; at ff_hot, code 0011, 0.99 to 1.3 V the model rises 19.42
       MHz and the transistors 17.81 MHz (9% high), worth about 28 mV of
       VTUNE, while each table point comes from one unbalanced run at the
       mid-rail frequency settled for 12 ns
     - serious
     - not fixed; the band_search figure carries that error
     - none yet; a model_agreement point at 0.5 and 1.3 V would show it
   * - M3
     - the kept code is not tied to the target: after a search at 2.30 GHz
       (code 1011), keep with the target changed to 2.70 GHz raises done on
       1011 with fail low; temperature drift of the coil alone moves band
       1111 by 13.3 MHz from -40 to 85 C
     - serious
     - partly fixed: vco_cal stores the target with the kept code and skips
       the search only when the target at start equals it; otherwise the
       full search runs, and a reset clears both. The temperature is not
       checked, and the datasheet states that keep is for an unchanged
       temperature
     - row logic_bench, cases "keep, target 2.30 to 2.70 GHz", "keep, target
       2.70 to 2.30 GHz", "kept-code wake, same target" and "keep after a
       failed search"; the first, second and fourth fail on the RTL before
       the change, the third only in this sequence
   * - M4
     - the model's wake_delay_s (16.7, 18.2 and 11.9 ns at tt, ss_cold and
       ff_hot) leaves out frequency settling, which the wake bench reads at
       45 to 59 ns; start-up is taken at codes 0000 and 1000, not 1111
     - medium
     - fixed: wake_delay_s is the later of the tail settling plus start-up
       and the settling of the tank capacitance within 1% in a 300 ns run of
       the macro under its balanced drive, both at codes 0000 and 1111; the
       model bench gives 50.0, 54.6 and 44.6 ns at tt, ss_cold and ff_hot
       against the wake bench's 53.4, 58.9 and 45.2 ns
     - tests/test_model.py, class SettlingTest; no row compares wake_delay_s
       with the wake bench
   * - M5
     - with 3.9 pF on lvl2 and lvl3 the 10 uA followers slew 2.6 mV/ns, so
       a precharge shortfall of 0.30 V (as at sf_low_cold in section 9.1 of
       the design notes) would take about 115 ns to recover; computed, not
       simulated
     - medium
     - not fixed; the wake bench at the locked corners reads 45 to 59 ns
     - none at the crossings; a wake bench there
   * - M6
     - start, keep and target are assumed synchronous to clk_ref, and the
       model's runs use the whole macro with the coil replaced rather than
       separate unit and bank decks
     - minor
     - stated in the datasheet's port table and model section
     - none

7 Review of the search rule, the kept code and the model's wake
================================================================

A fresh reviewer was given the specification and the changed plan: a tie in
the search's last comparison given to the faster code, the kept code tied to
the target of its search, the model's wake delay taken as the later of the
tail and start-up time and the settling of the tank capacitance under a
balanced drive, the midstep bench started by a current kick, and the
circuit fault of the model replaced by bit 3 with seven units. It read the
RTL, the model and its bench, and ran Icarus only, with the parameter files
of one-corner model bench runs. The faults it found are listed in the table
below, with what was done about each.

.. list-table:: Faults of the search rule, the kept code and the model's wake
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - the tie rule does not mend ff_hot: with the model of the new wake
       delay, 2.66 GHz (target 1702) counts 12 or 13 from each band with
       the phase of clk_div, and 13 of 17 phases keep code 0011, which needs
       1.3102 V; the clean-clone run read band_search 1 at ff_hot
     - high
     - the faster code is kept unless the slower one is nearer by more than
       one count; on the clean-clone run's parameter files the search bench
       reads 0, 1 and 0 misses, and the reviewer's 13-phase sweep 0 misses
       at ff_hot with a margin of one or two counts
     - row band_search; the search bench still runs one phase of clk_div
   * - N2
     - at ss_cold the top four pairs of bands do not overlap inside 0.5 to
       1.3 V; besides the 2.69 GHz miss, 2.640 GHz is held by band 0100 at
       1.2995 V, 0.5 mV inside the window, on a flat part of the curve
     - medium
     - not fixed; the band plan of section 9 leaves, on the transistors'
       bands bench, gaps of 1.6 to 14.5 MHz between eleven pairs inside the
       window at ss_cold, with 2.53, 2.63 and 2.68 GHz in gaps, while the
       model reads 0 misses (design notes, section 10.2)
     - row band_search on the model only; pending entry
       review_band_gaps_ss_cold
   * - N3
     - the model's wake delay is taken over a 300 ns run, and at ss_cold a
       500 ns run reads 56.25 ns against 54.58 ns; the drive holds the full
       swing from the release, which the oscillator does not
     - medium
     - not fixed; in the clean-clone run of the present bias cell the model
       reads 51.17, 55.48 and 45.66 ns against the wake bench's 50.61,
       56.38 and 44.23 ns, 0.9 ns early at ss_cold and up to 1.4 ns late
     - tests/test_model.py; no row compares the two
   * - N4
     - the bit-3 fault runs only in the core configuration and never
       through the model bench, so no run shows the model's c_step3_f move;
       scaled by 7/8 in the parameter files it changes no band_search figure
     - medium
     - not changed; the fault is caught by the core's mid-code step ratio,
       the shortest row that sees it, and the model bench was not run on a
       patched copy
     - row midstep_ratio (fault bit3_units)
   * - N5
     - a refresh search at the kept code's own target that ends in fail
       leaves the old code kept, so the next keep raises done on it without
       a count
     - low
     - a search that ends in fail drops the kept code
     - row logic_bench, case "keep after a failed refresh", which fails on
       the RTL before the change

8 Review of the changed power-down
==================================

A pd pulse shorter than the precharge RC left the slice levels drained, and
the bias cell was changed as the design notes describe (section 6.3). A
fresh reviewer was given the specification, the plan and that change, read
the bias cell, and ran ten whole-VCO runs (extracted core) and about 45 runs
of the bias cell with a damped tank, at the locked corners and four
crossings. The fault itself and the reviewer's findings are listed below.

.. list-table:: Faults of the changed power-down
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - a 10 ns pd pulse at tt, code 0000, drained the levels and fired no
       precharge, so the frequency settled after 390 ns
     - high
     - levels and their precharge on a deep power-down, tail precharge
       after every release
     - wake_pulses rows
   * - P1
     - a train of 290 pd pulses of 3 ns, 4 ns apart, at fs, 1.98 V, 85 C,
       high MIM, code 0000, VTUNE vdd/2: ibias stays opened or steered to
       the tail window, so the level sources are off and the levels drift
       about 0.3 V low; the frequency settled after 101.8 ns (113.7 ns
       after 420 pulses)
     - medium
     - in a power-down shorter than the deep delay ibias is steered to the
       precharge diode, which now also feeds the level sources
     - recorded runs (design notes, section 6.3); not a CI row
   * - P2
     - a pd pulse of 0.66 ns at tt fired no tail window and one of 0.91 ns
       a 2.6 ns window; the amplitude took 31.1 ns, the frequency 43.8 ns
     - low
     - the NMOS that empties the tail window's RC is four times wider
     - recorded runs (design notes, section 6.3)
   * - P3
     - a power-on with a 1 us supply ramp and pd low fires no precharge,
       and lvl3 was still 544 mV low 400 ns after the ramp; this was so
       before the change
     - low
     - not changed; the datasheet asks for pd high while the supply ramps
     - none

9 Band plan at slow MOS with low MIM
====================================

The crossings that pair low MIM with a MOS corner were extended to slow MOS,
where the band plan missed. The fault and its fix are listed below.

.. list-table:: Fault of the band plan at the crossings
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - at ss, low MIM and resistors, 1.62 V, -40 C band 1111 started at
       2.3157 GHz, above 2.30 GHz
     - high
     - array unit 2.8% wider, bank A 2% wider, padding 2.6 um (design
       notes, section 8.6)
     - crossings row coverage_low at ss_low_cold
