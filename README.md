<!-- ------------------------------------------------------------------------
     README.md  2.5 GHz LC VCO hard macro for SKY130
     ------------------------------------------------------------------------ -->

# 2.5 GHz LC VCO hard macro

This is the LC VCO of the clock-multiplier PLL of a network SerDes, built in
SKY130. It covers 2.30 to 2.70 GHz at every corner with a low, flat KV, and
wakes from power-down within 100 ns so that the link can duty-cycle in idle.

A complementary cross-coupled core drives a lumped 2 nH coil (Q 10 at
2.5 GHz). The tank is tuned in 16 overlapping bands by a 4-bit
binary-weighted array of switched cap_mim_m3_1 units, each switched by a
grounded-source nfet_01v8 with a biased off state, and continuously inside a
band by inversion-mode PMOS varactors on VTUNE. This is the switched-tuning
technique of *RF-CMOS Oscillators with Switched Tuning* (Kral, Behbahani and
Abidi, sections "Switch-Selected Tuning & Results" and "Switched Tuning
Capacitors"): most of the range comes from the array, so the varactor
needs only enough span to make adjacent bands overlap, and KV stays low.

```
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
        |            vco_buffer             |--> clk (divide-by-2 input)
        +-----------------------------------+
```

## 1 Ports

The top cell `vco` (`spice/vco.spice`) has the following ports.

| Port         | Direction | Description                                                      |
|--------------|-----------|------------------------------------------------------------------|
| vdd, vss     | supply    | 1.62 to 1.98 V                                                   |
| ibias        | input     | 50 uA sourced into the pin by the PLL bias generator             |
| pd           | input     | power-down, active high, CMOS level                              |
| code0..code3 | input     | band select, binary; 0000 is the highest band                    |
| vtune        | input     | continuous tuning, 0.2 to 1.4 V; frequency rises with vtune       |
| clk          | output    | CMOS clock at the tank frequency, for a divide-by-2              |
| tankp, tankn | inout     | coil terminals, brought out for probing and start-up noise       |

## 2 Cells

Leaf cells are xschem schematics in `xschem/`; the top level and the coil
model are hand-written SPICE in `spice/`.

| Cell         | Contents                                                                 |
|--------------|--------------------------------------------------------------------------|
| vco_core     | pair, varactor and array, fixed MIM padding; drawn in `layout/`           |
| vco_pair     | nfet_01v8_lvt and pfet_01v8_lvt cross-coupled pairs, nfet_01v8 tail      |
| vco_varactor | banks A, B and C of four I-MOS pfet_01v8_lvt slices a side, wells on lvl3 |
| vco_capbank  | 15 array units a side, in groups of 1, 2, 4 and 8                        |
| vco_capunit  | cap_mim_m3_1 to a grounded-source nfet_01v8 switch, drain biased by poly |
| vco_drive    | switch gates, off lines and bank enables from code and pd                |
| vco_bias     | ibias diode and 1:80 tail mirror, precharge, mid-rail, equal-step levels, voff |
| vco_buffer   | AC-coupled differential input, CMOS stages on a rail 0.2 V below vdd, clk low in pd |
| vco_coil     | 2 nH with 3.14 Ohm at 27 C and tc1 3.9e-3, a model, not drawn            |
| vco_div2     | TSPC divide-by-2, the testbench load of clk (not part of the macro)      |

The varactor departs from the specification's device. It uses
pfet_01v8_lvt, the low-threshold flavour of the 1.8 V PMOS, because the
kit's pfet_01v8 has |Vt| near 1.0 V, and 1.15 V at ss and -40 C. With VTUNE
on its gates and its well at vdd, its inversion step lies at vdd - 1.15 =
0.47 V at 1.62 V, and with VTUNE on its source and drain it needs gate levels
below ground. The pfet_01v8_lvt slices put their source and drain on four
levels with equal steps (a replica follower on each of four taps at 4/24 to
19/24 of vdd, each fed 10 uA), and every well on the top level, so each
slice's step lies inside the tuning range and no slice enters accumulation
before the top of VTUNE.

## 3 Set-up and use

The project needs the machine's EDA image: ngspice, xschem, Magic, netgen,
the sky130A kit under `$PDK_ROOT`, Python 3 and the sign-off command
`signoff`. `signoff` is
the project's sign-off, and its last line is its verdict. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Two commands do all the set-up and work:

    make            # netlists of every cell from the xschem schematics
    make test       # measurement tests, then the three sign-off runs

`make test` builds the netlists, draws the core (`make layout`), extracts it
and merges its parallel fingers (`make extracted`), and then runs `signoff
run` on each configuration in `signoff/`, side by side, printing each log
whole at the end.

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/vco.toml` | models | every specification row at tt, ss_cold and ff_hot, and the project's tuning_slope row |
| `signoff/crossings.toml` | models | band ends and device voltages at five process crossings of MOS, MIM, supply and temperature |
| `signoff/vco_core.toml` | analog | the drawn core: DRC, LVS, its extraction, the array's mid-code step ratio and the planted layout fault |

`.ci/run` installs the system packages, checks for the image's tools, and
runs `make test`. Block benches of the first cut are in `characterize/`
(`make -C characterize BUILD=DIR CORNER=tt`).

## 4 Results

The table below gives each row of the specification with its worst figure
at each corner, from the sign-off run `signoff run signoff/vco.toml` of
`.ci/run` on a clean clone (SIGNOFF OPEN). Every figure comes from the
schematic netlists (xschem, with junction areas and estimated wire loads),
none from an extracted layout, because the core is not drawn yet. The
mid-code overlap is the worst of ten fixed-seed mismatch samples. An empty
cell is a corner at which the specification does not state the row, and
"no figure" a row whose bench is not built yet. The phase noise is an
estimate from .noise, the tank loss and a transient's amplitude, not a
simulation of the oscillator's noise.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| coverage_low | at most 2.3 | GHz | 2.192 | 2.148 | 2.231 | schematic |
| coverage_high | at least 2.7 | GHz | 2.83 | 2.848 | 2.805 | schematic |
| band_overlap | at least 15 | MHz | 32.9 | 22.14 | 32.84 | schematic |
| midstep_overlap | at least 15 | MHz | 41.84 | 32.54 | 41.66 | schematic |
| kv | at most 120 | MHz/V | 102.9 | 107.9 | 95.67 | schematic |
| amplitude | at least 0.6 | V | 1.01 | 1.204 | 0.8079 | schematic |
| wake_amplitude | at most 100 | ns | 10.51 | 13.74 | 9.636 | schematic |
| wake_frequency | at most 100 | ns | 41.84 | 39.91 | 33.05 | schematic |
| active_current | at most 9.5 | mA | 5.507 |  |  | schematic |
| powerdown_current | at most 2 | uA |  |  | 0.3304 | schematic |
| function_typical | at least 16 |  | 16 |  |  | schematic |
| powerdown_typical | at least 1 |  | 1 |  |  | schematic |
| function_corners | at least 16 |  | 16 | 16 | 16 | schematic |
| startup | at least 2 |  | 4.229 | 5.354 | 3.333 | schematic |
| model_agreement | at most 1 | % | no figure | no figure | no figure | not built |
| band_search | at most 0 |  | no figure | no figure | no figure | not built |
| logic_bench | at most 0 |  | no figure |  |  | not built |
| logic_reset | at most 0 |  | no figure |  |  | not built |
| flow_setup | at least 0 | ns | no figure |  |  | not built |
| flow_hold | at least 0 | ns | no figure |  |  | not built |
| flow_routing | at most 0 |  | no figure |  |  | not built |
| phase_noise (stretch) | at most -110 | dBc/Hz | -121.4 | -124.1 | -118.8 | schematic |

The band ends move from typical by +0.6% and -0.9% at band 0000 and by -2.0%
and +1.8% at band 1111 over the locked corners. Where MOS and MIM errors add
(`make crossings` and the band-end runs outside CI) band 0000 moved by +3.9%
and -3.3% and band 1111 by +6.0%, and band 1111 then misses 2.30 GHz at slow
MOS with low MIM (design notes, section 4).

The planted fault `tests/faults/tail_fingers.patch` (a tail drawn with 8
fingers instead of 80) is caught by the startup row, which reads 0.57 to 1.02
with it.

`.ci/run` took 1505 s (25.1 minutes) on 8 cores in its last run, and 1353 s
in the run before it, with the same figures. The bands bench is the longest
run, about 21 minutes a corner with the other benches running beside it.


## 5 Open items

Everything not met or not built yet stands in `signoff/pending`, which the
sign-off run prints. The main open items are the drawn and extracted core,
the real-number model, the band-search logic and its flow, and the
datasheet.
