==========================================
vco: 2.5 GHz LC VCO for SKY130, datasheet
==========================================

1 Function
==========

The vco macro is the oscillator of a clock-multiplier PLL for a SerDes. It
covers 2.30 to 2.70 GHz at every corner of process, supply (1.62 to 1.98 V)
and temperature (-40 to 85 C) in 16 overlapping bands, selected by a 4-bit
code, and is tuned continuously inside a band by VTUNE with a KV of at most
120 MHz/V. It wakes from power-down within 100 ns. A band-search block,
vco_cal, picks the code after each wake-up, and a real-number model serves
PLL simulations.

A complementary cross-coupled core drives an external 2 nH coil (Q 10 at
2.5 GHz). The tank is tuned coarsely by a binary-weighted array of 15
switched cap_mim_m3_1 units a side and finely by inversion-mode
pfet_01v8_lvt varactors, whose slices sit on four equally spaced levels
(switched tuning, after *RF-CMOS Oscillators with Switched Tuning*, Kral,
Behbahani and Abidi, section "Switched Tuning Capacitors"). A buffer turns
the tank swing into a CMOS clock for the PLL's divide-by-2.

2 Block diagram
===============

The blocks are connected as shown below. Only vco_core is drawn; the coil is
a model outside it, and the other blocks are schematics.

::

     ibias    pd          code[3:0]              vtune
       |       |              |                    |
   +---v-------v---+    +-----v------+              |
   |   vco_bias    |    | vco_drive  |              |
   +--+----+----+--+    +--+------+--+              |
      |vbn |lvl |voff,mid  |sw    |off,en           |
   +--v----v----v----------v------v-----------------v--+
   |  vco_core:  pair + tail | varactor | capbank      |
   +---------+-----------------------------+-----------+
          tankp          vco_coil        tankn
             +------------(2 nH)-----------+
             |                             |
          +--v-----------------------------v--+
          |            vco_buffer             |--> clk
          +-----------------------------------+

           clk_ref  target[11:0]  start  keep   clk_div (clk / 16, in the PLL)
              |         |           |      |      |
          +---v---------v-----------v------v------v---+
          |                 vco_cal                    |--> pd, code[3:0],
          +--------------------------------------------+    hold_vtune, done, fail

3 Ports
=======

The macro vco has the ports in the table below.

============  =========  ==================================================
Port          Direction  Description
============  =========  ==================================================
vdd, vss      supply     1.62 to 1.98 V
ibias         input      50 uA sourced into the pin
pd            input      power-down, active high, CMOS level
code0-code3   input      band select, binary; 0000 is the highest band
vtune         input      0.2 to 1.4 V; frequency rises with vtune
clk           output     CMOS clock at the tank frequency
tankp, tankn  inout      coil terminals
============  =========  ==================================================

The band search vco_cal has the ports in the table below. start, keep and
target must be synchronous to clk_ref.

============  =========  ==================================================
Port          Direction  Description
============  =========  ==================================================
clk_ref       input      100 MHz reference clock
rst_n         input      asynchronous reset, active low
start         input      level; high wakes the VCO and starts a search,
                         low returns it to power-down
keep          input      sampled at start: wake with the kept code and no
                         search, if target equals the kept code's target
clk_div       input      VCO divided by 16
target[11:0]  input      expected clk_div count in one 1024-cycle window,
                         f / 16 x 10.24 us (1600 at 2.5 GHz), held during
                         a search
pd            output     to the VCO
code[3:0]     output     to the VCO
hold_vtune    output     asks the loop filter to hold VTUNE at vdd/2
done          output     search or kept-code wake finished, code valid
fail          output     clk_div never ran or a wait timed out
============  =========  ==================================================

4 Operating conditions
======================

The macro is specified over the conditions in the table below.

=====================  ==================================================
Condition              Range
=====================  ==================================================
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
Process                sky130 tt, ss, ff, sf and fs, MIM and resistors
                       low, typical and high
Coil                   2 nH differential, 3.14 Ohm series at 27 C
                       (Q 10 at 2.5 GHz), tc1 3.9e-3
ibias                  50 uA from a pfet_01v8 mirror
VTUNE source           loop filter, 1 kOhm in every testbench
clk load               transistor-level TSPC divide-by-2
=====================  ==================================================


5 Results at the locked corners
===============================

The table below gives every row of the specification, and the project's
tuning_slope row, with its worst figure at each locked corner. Every figure
comes from the sign-off run ``signoff run signoff/vco.toml`` of ``.ci/run`` on
a clean clone (commit 306f8c1), with the core's merged extraction (Magic, C only)
and the bias, drive and buffer as schematics. The mid-code overlap is the
worst of ten fixed-seed mismatch samples. model_agreement and band_search
come from the model bench, which characterises the macro and runs the model
and the transistors at the same corner. logic and flow figures come from
Icarus and the OpenROAD flow. An empty cell is a corner at which the
specification does not state the row.

.. csv-table:: Rows of the specification, extracted core
   :header: "Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot"

   "coverage_low", "at most 2.3", "GHz", "2.176", "2.137", "2.207"
   "coverage_high", "at least 2.7", "GHz", "2.815", "2.847", "2.777"
   "band_overlap", "at least 15", "MHz", "23.8", "16.1", "24.53"
   "midstep_overlap", "at least 15", "MHz", "31.06", "28.01", "28.45"
   "kv", "at most 120", "MHz/V", "82.28", "110", "66.22"
   "amplitude", "at least 0.6", "V", "0.9829", "1.171", "0.7813"
   "wake_amplitude", "at most 100", "ns", "10.42", "14.24", "9.917"
   "wake_frequency", "at most 100", "ns", "50.61", "56.38", "44.23"
   "active_current", "at most 9.5", "mA", "4.987", "", ""
   "powerdown_current", "at most 2", "uA", "", "", "0.5439"
   "function_typical", "at least 16", "", "16", "", ""
   "powerdown_typical", "at least 1", "", "1", "", ""
   "function_corners", "at least 16", "", "16", "16", "16"
   "startup", "at least 2", "", "3.202", "3.945", "2.51"
   "model_agreement", "at most 1", "%", "0.1801", "0.0971", "0.2076"
   "band_search", "at most 0", "", "0", "0", "0"
   "logic_bench", "at most 0", "", "0", "", ""
   "logic_reset", "at most 0", "", "0", "", ""
   "flow_setup", "at least 0", "ns", "0.81", "", ""
   "flow_hold", "at least 0", "ns", "0.12", "", ""
   "flow_routing", "at most 0", "", "0", "", ""
   "phase_noise", "at most -110", "dBc/Hz", "-121.7", "-124.4", "-119"
   "tuning_slope", "at least 0", "MHz/V", "17.68", "-6.794", "29.96"

The model's error against the transistors and the search's worst VTUNE
excursion from mid-rail over the 41 targets, from the same run, are given in
the table below.

=======  ========  ========  ========  ========  =========
Corner   0000      0101      1010      1111      Excursion
=======  ========  ========  ========  ========  =========
tt       +0.019%   -0.045%   +0.021%   +0.180%   0.317 V
ss_cold  +0.002%   -0.089%   -0.023%   +0.097%   0.427 V
ff_hot   +0.015%   -0.034%   +0.036%   +0.208%   0.277 V
=======  ========  ========  ========  ========  =========

The search runs on the model. At ss_cold the transistors' bands leave gaps
inside the search window (section 13).

The phase noise is a Leeson estimate from .noise, the tank loss and a
transient's amplitude, not a simulation of the oscillator's noise, and is
marked as an estimate.

6 Results at the crossings
==========================

The crossings configuration runs the band ends (codes 0000, 0111, 1000 and
1111) and the device-voltage bench at six corners where MOS, MIM, supply and
temperature errors add, on the extracted core, in the same CI run. The
kit's fs library is slow NMOS with fast PMOS and its sf library the reverse.
The corners are fs_low_cold, sf_low_cold and ss_low_cold (low MIM and
resistors, 1.62 V, -40 C), sf_high_hot and fs_high_hot (high MIM and
resistors, 1.98 V, 85 C) and ss_high_cold (1.98 V, -40 C).

.. csv-table:: Rows of the crossings, extracted core
   :header: "Row", "Limit", "Unit", "fs_low_cold", "sf_low_cold", "ss_low_cold", "sf_high_hot", "fs_high_hot", "ss_high_cold"

   "coverage_low", "at most 2.3", "GHz", "2.229", "2.29", "2.289", "2.112", "2.048", "2.192"
   "coverage_high", "at least 2.7", "GHz", "2.772", "2.937", "2.893", "2.856", "2.7004", "2.841"
   "midstep_overlap", "at least 15", "MHz", "35.86", "33.7", "35.78", "21.38", "19.07", "28.94"
   "kv", "at most 120", "MHz/V", "87.34", "115.9", "116", "80.36", "65.25", "87.64"
   "amplitude", "at least 0.6", "V", "1.132", "1.286", "1.258", "0.8325", "0.6571", "1.298"
   "tuning_slope", "at least 0", "MHz/V", "11.97", "-4.013", "-1.824", "22.04", "21.64", "18.29"
   "device_terminal", "at most 1.98", "V", "1.825", "1.942", "1.933", "2.163", "1.995", "2.336"
   "junction_forward", "at most 0.3", "V", "0.1736", "0.1768", "0.1998", "0.1185", "0.1252", "0.1562"

7 Band plan and KV
==================

Each band's range over VTUNE 0.2 to 1.4 V is given by the bands bench of the
same run. The plot below shows the 16 bands at typical and the end bands at
ss_cold and ff_hot, and the next one the largest 0.2 V slope and the mean
slope over the search window for every band at the three corners. Both are
written by doc/plot_curves.py from that run.

.. image:: vco_bands.png
   :width: 80%

.. image:: vco_kv.png
   :width: 80%

The table below gives each band's range at typical, its lowest and highest
frequency over the three locked corners, and its KV (largest 0.2 V slope)
at each corner, from the bands bench of the same run.

.. csv-table:: Bands, VTUNE 0.2 to 1.4 V, extracted core
   :header: "Code", "tt (GHz)", "Lowest (GHz)", "Highest (GHz)", "KV tt", "KV ss_cold", "KV ff_hot"

   "0000", "2.736 to 2.815", "2.706", "2.847", "82.3", "110.0", "66.2"
   "0001", "2.687 to 2.762", "2.664", "2.786", "77.9", "102.8", "63.6"
   "0010", "2.641 to 2.712", "2.624", "2.728", "74.3", "97.4", "61.2"
   "0011", "2.596 to 2.664", "2.585", "2.673", "71.4", "92.0", "58.5"
   "0100", "2.548 to 2.622", "2.543", "2.623", "77.7", "109.1", "63.6"
   "0101", "2.508 to 2.579", "2.504", "2.579", "74.2", "103.5", "61.3"
   "0110", "2.469 to 2.537", "2.460", "2.537", "71.1", "99.0", "58.6"
   "0111", "2.432 to 2.497", "2.418", "2.502", "67.9", "94.0", "56.4"
   "1000", "2.393 to 2.462", "2.374", "2.470", "72.5", "104.2", "60.0"
   "1001", "2.359 to 2.425", "2.336", "2.437", "69.4", "100.0", "57.9"
   "1010", "2.326 to 2.390", "2.300", "2.405", "67.0", "95.8", "55.8"
   "1011", "2.294 to 2.356", "2.266", "2.374", "64.1", "92.2", "53.9"
   "1100", "2.260 to 2.326", "2.229", "2.347", "68.7", "101.8", "57.8"
   "1101", "2.231 to 2.294", "2.197", "2.318", "66.1", "98.1", "55.5"
   "1110", "2.203 to 2.264", "2.166", "2.290", "63.6", "94.5", "53.9"
   "1111", "2.176 to 2.235", "2.137", "2.263", "61.4", "91.2", "52.0"

8 Wake-up, current and noise
============================

From pd falling, the tank reaches 90% of its amplitude and its frequency
settles within 0.5% of its value at 500 ns within the times of the wake rows
in section 5 (codes 0000 and 1111, code held). The plot below shows the wake
at typical at code 0000, from the same run. The active current (typical, 1.8
V, 27 C) and the power-down current (ff, 1.98 V, 85 C) are also in section 5.

.. image:: vco_wake.png
   :width: 80%

The wake-up holds after a power-down of any length. pd stops the tail, the
array drive and the buffer at once, and the tail gate's precharge runs after
every release. The level string and the slice levels power down only once pd
has been high for the deep delay (9.3 ns at ff_hot, 12.3 ns at tt and 18.9
ns at ss_cold, whole-VCO runs on the extracted core, design notes, section
6.3), and their precharge runs only after such a power-down, so a shorter
one leaves the levels in place. During such a short power-down ibias
keeps the level sources running through the precharge diode. The supply
current therefore reaches its power-down value only after the deep delay and
the levels' discharge. pd must be held high while the supply ramps up, so
that the first release precharges the levels.

The table below gives the wake rows after a pd pulse of 10 or 20 ns from a
settled oscillation, code held and VTUNE at vdd/2, from the wake_pulses
configuration of the same CI run (extracted core, bias, drive and buffer as
schematics). Against the limit of 100 ns, the slowest is 46.7 ns to the
frequency at tt, code 0000, after 20 ns. The longer sweep of ``make
wake-pulses`` (4, 10, 20 and 30 ns) was not run on this design.

=======  =====  ==============  ==============  ==============  ==============
Corner   Pulse  Amplitude 0000  Amplitude 1111  Frequency 0000  Frequency 1111
=======  =====  ==============  ==============  ==============  ==============
tt       10 ns  9.0 ns          9.5 ns          30.9 ns         23.5 ns
tt       20 ns  9.4 ns          10.1 ns         46.7 ns         34.2 ns
ss_cold  10 ns  13.1 ns         13.5 ns         29.4 ns         23.1 ns
ss_cold  20 ns  13.6 ns         13.8 ns         38.8 ns         27.4 ns
ff_hot   10 ns  7.9 ns          9.5 ns          36.9 ns         27.9 ns
ff_hot   20 ns  8.2 ns          9.6 ns          44.3 ns         31.0 ns
=======  =====  ==============  ==============  ==============  ==============

9 Band search
=============

vco_cal picks the code after each wake-up. It runs on clk_ref and counts
clk_div, the VCO divided by 16 in the PLL, in windows of 1024 reference
cycles (10.24 us, 1.5625 MHz of VCO frequency a count). The sequence is as
follows.

1. start rises. pd falls and hold_vtune rises, so the loop filter holds
   VTUNE at vdd/2.
2. vco_cal waits until clk_div has toggled for 8 reference cycles, seen
   through a synchroniser. If it has not within 1024 reference cycles, fail
   rises, pd rises again and the code is left as it was.
3. A successive approximation runs from the MSB. Each trial settles for 8
   reference cycles and then counts one window. A count above target means
   that the VCO is fast, so the bit stays set (0000 is the highest band).
4. A last window counts the neighbouring code on the other side of the
   target. The faster code is kept unless the slower one is nearer by more
   than one count, because the search window leaves more room below
   mid-rail than above it at 1.98 V and a count can read one high or low
   with the phase of clk_div.
5. done rises and hold_vtune falls.

The counter runs in the clk_div domain. Its window enable crosses from
clk_ref through two flops, and the count is read in clk_ref only after a
synchronised flag says that the window has closed. Every wait has a
timeout that ends in fail. start is a level, and dropping it returns the
VCO to power-down and clears done and fail. target must be held during a
search.

A code holds its target only near the die temperature at which its search
ran. A band can move with temperature by more than the room that VTUNE has
above the search window, so the search must be run again after the die
temperature has moved.

10 Duty-cycled wake
===================

With keep high when start rises, vco_cal releases pd with the code of the
previous search, skips the search, and raises done once clk_div has run for
8 reference cycles. hold_vtune stays low, so the loop filter keeps its own
voltage. The kept code is stored with the target it was found for and is
used only when target at start equals that stored target. With any other
target the full search runs, as it does after a reset, which clears both. A
search that ends in fail drops the kept code, so the next keep also runs the
full search. The temperature is not checked, so keep is meant for wakes at
the temperature of the last search.

11 Model
========

model/vco_model.sv is a real-number SystemVerilog model for PLL
simulations. Its frequency follows

    w^2 = 1/(L C) - (R(T)/L)^2,

    C = C_fixed + sum of the set bits' steps + C_A(VTUNE)
        + code[3] C_B(VTUNE) + code[2] C_C(VTUNE)

with L and R(T) the coil's. It gives the output clock, the supply current
running and in power-down, and the wake-up delay from pd falling. Its
parameters come from a file that the model bench writes at each corner from
runs of the macro with the coil replaced by a harmonic-balanced tank drive
(design notes, section 10.1). model/vco_model_tt.param is that file at
typical, generated by model/model_bench.py.

The wake-up delay is the later of two times from pd falling, each taken at
codes 0000 and 1111. One is the settling of the tail gate within 2% plus the
growth of the envelope from thermal noise to 90% amplitude. The other is
the settling of the frequency: the macro runs for 300 ns under the code's
balanced tank drive, and the delay ends when the tank capacitance, read over
windows of 8 cycles, stays within 1% (0.5% in frequency) of its final value.
The frequency term sets the delay at every corner. The table below compares
the model bench's delays with the wake bench on the whole VCO, both from the
clean-clone run of section 5 (extracted core).

=======  =================  =======================  ============  ==========
Corner   Tail and start-up  Capacitance, 0000/1111   wake_delay_s  Wake bench
=======  =================  =======================  ============  ==========
tt       21.2 ns            51.2 ns, 30.5 ns         51.2 ns       50.6 ns
ss_cold  19.6 ns            55.5 ns, 28.7 ns         55.5 ns       56.4 ns
ff_hot   17.5 ns            45.7 ns, 29.3 ns         45.7 ns       44.2 ns
=======  =================  =======================  ============  ==========

The model wakes 0.6 and 1.4 ns later than the transistors at tt and ff_hot,
and 0.9 ns earlier at ss_cold. Its drive holds
the full swing from the release, and its final value is taken at 300 ns
instead of 500 ns. No row compares the two.

12 Layout
=========

The core (pair, tail, varactor banks, switched array and padding) is drawn
by layout/vco_core.tcl in Magic and is 218 by 344 um. The pair and tail sit
at the coil terminals at the top edge, with the NMOS and PMOS pairs
interdigitated with dummies and mirrored about the tank's axis. The varactor
banks and padding are below them, and the switched array is placed
common-centroid at the bottom, with dummy units at its edges. The plot below
is written by doc/plot_layout.py from the built GDS.

.. image:: vco_core_layout.png
   :width: 60%

The bias, drive and buffer blocks are not drawn.

13 Not met and not built
========================

The items below are open. Each stands in signoff/pending with its reason,
and the design notes hold the attempts.

- Band search at ss_cold: the search on the model meets all 41 targets, but
  on the transistors' bands bench eleven pairs of adjacent bands do not
  overlap inside 0.5 to 1.3 V (gaps of 1.6 to 14.5 MHz), and 2.53, 2.63 and
  2.68 GHz lie in gaps (design notes, section 10.2).
- Tuning slope at 1.62 V and -40 C: the curve is flat, then falls slightly,
  above about 1.1 V, because no level can exceed vdd (design notes, section
  7.9).
- Gate oxide of the varactor slices: their gate-to-well voltage exceeds 1.98 V
  at 1.98 V supply at both ends of the temperature range (2.336 V at ss and
  -40 C, 2.163 V at sf and 85 C), and it also exceeds 1.98 V at typical
  (about 2.0 V at tt, 1.8 V and 27 C, design notes, section 7.5).
- The model's varactor tables are not compared with transistors away from
  mid-rail (design review, M2).
- A kept-code wake does not check that the temperature is unchanged since
  the search (design review, M3).
- Only the core is drawn; bias, drive and buffer are schematics.
