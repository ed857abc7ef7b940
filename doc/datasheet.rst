======================================
vco: 2.5 GHz LC VCO for SKY130, datasheet
======================================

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

The band search vco_cal has the ports in the table below.

============  =========  ==================================================
Port          Direction  Description
============  =========  ==================================================
clk_ref       input      100 MHz reference clock
rst_n         input      asynchronous reset, active low
start         input      level; high wakes the VCO and starts a search,
                         low returns it to power-down
keep          input      sampled at start: wake with the kept code, no search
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

@@RESULTS@@
