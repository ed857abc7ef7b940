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
a clean clone (commit 7ca6ef7), with the core's merged extraction (Magic, C only)
and the bias, drive and buffer as schematics. The mid-code overlap is the
worst of ten fixed-seed mismatch samples. model_agreement and band_search
come from the model bench, which characterises the macro and runs the model
and the transistors at the same corner. logic and flow figures come from
Icarus and the OpenROAD flow. An empty cell is a corner at which the
specification does not state the row.

.. csv-table:: Rows of the specification, extracted core
   :header: "Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot"

   "coverage_low", "at most 2.3", "GHz", "2.202", "2.165", "2.233"
   "coverage_high", "at least 2.7", "GHz", "2.822", "2.855", "2.784"
   "band_overlap", "at least 15", "MHz", "25.33", "17.89", "25.88"
   "midstep_overlap", "at least 15", "MHz", "32.16", "28.86", "30.23"
   "kv", "at most 120", "MHz/V", "81.16", "109", "65.52"
   "amplitude", "at least 0.6", "V", "0.9974", "1.186", "0.7954"
   "wake_amplitude", "at most 100", "ns", "11.19", "16.47", "10.79"
   "wake_frequency", "at most 100", "ns", "48.95", "52.84", "41.78"
   "active_current", "at most 9.5", "mA", "4.991", "", ""
   "powerdown_current", "at most 2", "uA", "", "", "0.5006"
   "function_typical", "at least 16", "", "16", "", ""
   "powerdown_typical", "at least 1", "", "1", "", ""
   "function_corners", "at least 16", "", "16", "16", "16"
   "startup", "at least 2", "", "3.255", "4.012", "2.549"
   "model_agreement", "at most 1", "%", "0.1576", "0.0972", "0.1833"
   "band_search", "at most 0", "", "0", "1", "0"
   "logic_bench", "at most 0", "", "0", "", ""
   "logic_reset", "at most 0", "", "0", "", ""
   "flow_setup", "at least 0", "ns", "0.81", "", ""
   "flow_hold", "at least 0", "ns", "0.12", "", ""
   "flow_routing", "at most 0", "", "0", "", ""
   "phase_noise", "at most -110", "dBc/Hz", "-121.6", "-124.3", "-118.9"
   "tuning_slope", "at least 0", "MHz/V", "18.05", "-6.665", "30.86"

The model's error against the transistors and the search's worst VTUNE
excursion from mid-rail over the 41 targets, from the same run, are given in
the table below.

=======  ========  ========  ========  ========  =========
Corner   0000      0101      1010      1111      Excursion
=======  ========  ========  ========  ========  =========
tt       +0.022%   -0.049%   +0.013%   +0.158%   0.255 V
ss_cold  +0.004%   -0.097%   -0.031%   +0.075%   0.81 V
ff_hot   +0.017%   -0.036%   +0.029%   +0.183%   0.286 V
=======  ========  ========  ========  ========  =========

The ss_cold excursion is the clamped figure of 2.69 GHz, which no band holds
inside the search window.

The phase noise is a Leeson estimate from .noise, the tank loss and a
transient's amplitude, not a simulation of the oscillator's noise, and is
marked as an estimate.

6 Results at the crossings
==========================

The crossings configuration runs the band ends (codes 0000, 0111, 1000 and
1111) and the device-voltage bench at five corners where MOS, MIM, supply and
temperature errors add, on the extracted core, in the same CI run. The
kit's fs library is slow NMOS with fast PMOS and its sf library the reverse.
The corners are fs_low_cold and sf_low_cold (low MIM and resistors, 1.62 V,
-40 C), sf_high_hot and fs_high_hot (high MIM and resistors, 1.98 V, 85 C)
and ss_high_cold (1.98 V, -40 C).

.. csv-table:: Rows of the crossings, extracted core
   :header: "Row", "Limit", "Unit", "fs_low_cold", "sf_low_cold", "sf_high_hot", "fs_high_hot", "ss_high_cold"

   "coverage_low", "at most 2.3", "GHz", "2.255", "2.318", "2.141", "2.075", "2.219"
   "coverage_high", "at least 2.7", "GHz", "2.781", "2.945", "2.862", "2.707", "2.848"
   "midstep_overlap", "at least 15", "MHz", "37.27", "35.31", "23.21", "20.75", "30.63"
   "kv", "at most 120", "MHz/V", "88.2", "114.8", "79.73", "64.56", "86.51"
   "amplitude", "at least 0.6", "V", "1.142", "1.298", "0.8502", "0.6738", "1.312"
   "tuning_slope", "at least 0", "MHz/V", "12.36", "-3.813", "22.25", "22.03", "18.85"
   "device_terminal", "at most 1.98", "V", "1.827", "1.944", "2.164", "1.996", "2.338"
   "junction_forward", "at most 0.3", "V", "0.1712", "0.1773", "0.1201", "0.1249", "0.157"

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

   "0000", "2.744 to 2.822", "2.714", "2.855", "81.2", "108.6", "65.5"
   "0001", "2.697 to 2.772", "2.674", "2.796", "77.5", "102.0", "63.0"
   "0010", "2.653 to 2.724", "2.636", "2.740", "73.9", "97.1", "60.4"
   "0011", "2.610 to 2.678", "2.599", "2.687", "70.8", "92.1", "58.0"
   "0100", "2.564 to 2.638", "2.558", "2.639", "77.7", "109.0", "63.5"
   "0101", "2.525 to 2.596", "2.522", "2.596", "74.3", "104.3", "61.0"
   "0110", "2.488 to 2.556", "2.480", "2.556", "71.0", "99.2", "58.7"
   "0111", "2.452 to 2.518", "2.439", "2.521", "68.2", "94.6", "56.8"
   "1000", "2.414 to 2.483", "2.397", "2.490", "72.7", "105.4", "60.7"
   "1001", "2.381 to 2.448", "2.360", "2.458", "70.2", "101.2", "58.5"
   "1010", "2.349 to 2.413", "2.325", "2.428", "67.3", "97.0", "56.5"
   "1011", "2.318 to 2.380", "2.291", "2.398", "65.4", "93.9", "54.6"
   "1100", "2.285 to 2.351", "2.254", "2.371", "69.9", "104.0", "58.4"
   "1101", "2.256 to 2.321", "2.223", "2.343", "67.0", "100.4", "56.6"
   "1110", "2.229 to 2.291", "2.193", "2.316", "64.7", "96.8", "54.9"
   "1111", "2.202 to 2.262", "2.165", "2.290", "63.0", "93.5", "53.1"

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
tt       17.7 ns            50.0 ns, 29.8 ns         50.0 ns       49.0 ns
ss_cold  19.3 ns            54.6 ns, 28.2 ns         54.6 ns       52.8 ns
ff_hot   12.8 ns            44.6 ns, 28.5 ns         44.6 ns       41.8 ns
=======  =================  =======================  ============  ==========

The model wakes 1.0 to 2.8 ns later than the transistors. Its drive holds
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

- Tuning slope at 1.62 V and -40 C: the curve is flat, then falls slightly,
  above about 1.1 V, because no level can exceed vdd (design notes, section
  7.9).
- Gate oxide of the varactor slices: their gate-to-well voltage exceeds 1.98 V
  at 1.98 V supply at both ends of the temperature range (2.34 V at ss and
  -40 C, 2.164 V at sf and 85 C), and it also exceeds 1.98 V at typical
  (about 2.0 V at tt, 1.8 V and 27 C, design notes, section 7.5).
- The model's varactor tables are not compared with transistors away from
  mid-rail (design review, M2).
- A kept-code wake does not check that the temperature is unchanged since
  the search (design review, M3).
- Only the core is drawn; bias, drive and buffer are schematics.
