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
| vco_bias     | ibias diode and 1:80 tail mirror, tail and level precharge, mid-rail, equal-step levels, voff |
| vco_buffer   | AC-coupled differential input, CMOS stages on a rail 0.2 V below vdd, clk low in pd |
| vco_coil     | 2 nH with 3.14 Ohm at 27 C and tc1 3.9e-3, a model, not drawn            |
| vco_div2     | TSPC divide-by-2, the testbench load of clk (not part of the macro)      |
| vco_cal      | band search and kept-code wake, synthesisable SystemVerilog in `rtl/`     |
| vco_model    | real-number SystemVerilog model of frequency, current and wake-up, in `model/` |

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
Icarus Verilog, Yosys (with read_slang), OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 and
the sign-off command `signoff`. `signoff` is
the project's sign-off, and its last line is its verdict. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Two commands do all the set-up and work:

    make            # netlists of every cell from the xschem schematics
    make test       # measurement tests, then the four sign-off runs

`make wake-pulses` is a longer sweep that CI does not run: the wake bench of
`signoff/wake_pulses.toml` after pulses of 4, 10, 20 and 30 ns (`signoff
sim`, not a sign-off), with its figures in
`build/signoff/wake_pulses_sweep/spec/`.

`make test` builds the netlists, draws the core (`make layout`), extracts it
and merges its parallel fingers (`make extracted`), and then runs `signoff
run` on each configuration in `signoff/`, side by side, printing each log
whole at the end.

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/vco.toml` | models | every specification row at tt, ss_cold and ff_hot on the extracted core, the model, logic and flow benches, and the project's tuning_slope row |
| `signoff/crossings.toml` | models | band ends and device voltages on the extracted core at six process crossings of MOS, MIM, supply and temperature |
| `signoff/wake_pulses.toml` | models | the wake rows after pd pulses of 10 and 20 ns at codes 0000 and 1111, at the locked corners on the extracted core |
| `signoff/vco_core.toml` | analog | the drawn core: DRC, LVS, its extraction, the array's mid-code step ratio and the planted layout fault |

`.ci/run` installs the system packages, checks for the image's tools, and
runs `make test`. Block benches are in `characterize/` (`make -C
characterize BUILD=DIR CORNER=NAME BENCH`, with the locked corners and the
crossings named in its Makefile). The datasheet is `doc/datasheet.rst`, and
its curves are written by `doc/plot_curves.py` from the sign-off run's
folders (it needs matplotlib, which CI does not use).

## 4 Results

The table below gives each row of the specification, and the project's
tuning_slope row, with its worst figure at each locked corner, from the
sign-off run `signoff run signoff/vco.toml` of `.ci/run` on a clean clone
with an empty HOME (commit 306f8c1). Every VCO row runs on the drawn core's
merged extraction (Magic, C only), with the bias, drive and buffer as
schematics; model_agreement and band_search come from the model bench on the
same netlists, and the logic and flow rows from Icarus and the OpenROAD flow.
The mid-code overlap is the worst of ten fixed-seed mismatch samples. An
empty cell is a corner at which the specification does not state the row.
The phase noise is a stretch row, an estimate from .noise, the tank loss and
a transient's amplitude.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| coverage_low | at most 2.3 | GHz | 2.176 | 2.137 | 2.207 |
| coverage_high | at least 2.7 | GHz | 2.815 | 2.847 | 2.777 |
| band_overlap | at least 15 | MHz | 23.8 | 16.1 | 24.53 |
| midstep_overlap | at least 15 | MHz | 31.06 | 28.01 | 28.45 |
| kv | at most 120 | MHz/V | 82.28 | 110 | 66.22 |
| amplitude | at least 0.6 | V | 0.9829 | 1.171 | 0.7813 |
| wake_amplitude | at most 100 | ns | 10.42 | 14.24 | 9.917 |
| wake_frequency | at most 100 | ns | 50.61 | 56.38 | 44.23 |
| active_current | at most 9.5 | mA | 4.987 |  |  |
| powerdown_current | at most 2 | uA |  |  | 0.5439 |
| function_typical | at least 16 |  | 16 |  |  |
| powerdown_typical | at least 1 |  | 1 |  |  |
| function_corners | at least 16 |  | 16 | 16 | 16 |
| startup | at least 2 |  | 3.202 | 3.945 | 2.51 |
| model_agreement | at most 1 | % | 0.1801 | 0.0971 | 0.2076 |
| band_search | at most 0 |  | 0 | 0 | 0 |
| logic_bench | at most 0 |  | 0 |  |  |
| logic_reset | at most 0 |  | 0 |  |  |
| flow_setup | at least 0 | ns | 0.81 |  |  |
| flow_hold | at least 0 | ns | 0.12 |  |  |
| flow_routing | at most 0 |  | 0 |  |  |
| phase_noise | at most -110 | dBc/Hz | -121.7 | -124.4 | -119 |
| tuning_slope (project row) | at least 0 | MHz/V | 17.68 | -6.794 | 29.96 |

In the same run the model's error against the transistors at VTUNE vdd/2 was
+0.019, -0.045, +0.021 and +0.180% at codes 0000, 0101, 1010 and 1111 at tt,
+0.002, -0.089, -0.023 and +0.097% at ss_cold, and +0.015, -0.034, +0.036
and +0.208% at ff_hot. The search's worst VTUNE excursion from mid-rail over
the 41 targets was 0.317, 0.427 and 0.277 V at tt, ss_cold and ff_hot.

The crossings configuration runs the band ends (codes 0000, 0111, 1000 and
1111) and the device-voltage bench at six corners where MOS, MIM, supply and
temperature errors add, also on the extracted core (ss_low_cold is slow MOS
with low MIM and resistors at 1.62 V and -40 C). The kit's fs library is
slow NMOS with fast PMOS and its sf library the reverse. The table below
gives its rows from the same CI run.

| Row | Limit | Unit | fs_low_cold | sf_low_cold | ss_low_cold | sf_high_hot | fs_high_hot | ss_high_cold |
|---|---|---|---|---|---|---|---|---|
| coverage_low | at most 2.3 | GHz | 2.229 | 2.29 | 2.289 | 2.112 | 2.048 | 2.192 |
| coverage_high | at least 2.7 | GHz | 2.772 | 2.937 | 2.893 | 2.856 | 2.7004 | 2.841 |
| midstep_overlap | at least 15 | MHz | 35.86 | 33.7 | 35.78 | 21.38 | 19.07 | 28.94 |
| kv | at most 120 | MHz/V | 87.34 | 115.9 | 116 | 80.36 | 65.25 | 87.64 |
| amplitude | at least 0.6 | V | 1.132 | 1.286 | 1.258 | 0.8325 | 0.6571 | 1.298 |
| tuning_slope | at least 0 | MHz/V | 11.97 | -4.013 | -1.824 | 22.04 | 21.64 | 18.29 |
| device_terminal | at most 1.98 | V | 1.825 | 1.942 | 1.933 | 2.163 | 1.995 | 2.336 |
| junction_forward | at most 0.3 | V | 0.1736 | 0.1768 | 0.1998 | 0.1185 | 0.1252 | 0.1562 |

The wake_pulses configuration (SIGNOFF PASS in the same run) releases pd
after pulses of 10 and 20 ns from a settled oscillation at codes 0000 and
1111. Its worst figures, over both codes and pulses, are below.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wake_amplitude | at most 100 | ns | 10.06 | 13.81 | 9.607 |
| wake_frequency | at most 100 | ns | 46.7 | 38.79 | 44.27 |

The drawn core (`signoff/vco_core.toml`, SIGNOFF PASS in the same run) is about
218 by 344 um, with the pair and tail at the coil terminals, the varactor
banks below them and the switched array placed common-centroid at the
bottom. Its plot, written by `doc/plot_layout.py` from the built GDS, is
`doc/vco_core_layout.png`. The datasheet is `doc/datasheet.rst`.

Four planted faults are run: `tests/faults/tail_fingers.patch` (a tail of 8
fingers instead of 80) against the startup row,
`tests/faults/array_slot.patch` (a bit-2 slot of the array's layout typed as
bit 3) against LVS, `tests/faults/bit3_units.patch` (bit 3 given seven units
a side in both the schematic and the layout, which LVS cannot see, and which
moves the bit-3 step that the model reads) against the core's mid-code step
ratio, and `tests/faults/logic_window.patch` (a count window one cycle
long) against the logic bench. All four were caught in that run.

The whole of `.ci/run` took 6266 s (104 minutes) on 8 cores in that run,
against the aim of 30 minutes, on a day when the machine ran ngspice about
four times slower than in the earlier 1962 s run: the bands bench took 70
minutes (5 to 6 minutes a code, one ngspice process a corner) and the model
bench, which sign-off starts only after it, 21 minutes more. The crossings
took 3928 s, the wake pulses 3590 s and the core 149 s (design notes,
section 11).

## 5 Open items

Everything not met or not built stands in `signoff/pending`, which the
sign-off run prints. The main open items are the following.

- The band search meets all 41 targets on the model at every locked corner,
  but at ss_cold the transistors' bands leave gaps inside the search window
  (1.6 to 14.5 MHz between eleven pairs), three of which hold a target.
- The tuning slope is slightly negative at 1.62 V and -40 C.
- The varactor slices' gate-to-well voltage exceeds 1.98 V at 1.98 V supply
  at both temperature ends (2.336 V at ss and -40 C, 2.163 V at sf and 85 C),
  and also exceeds it at typical (about 2.0 V, design notes, section 7.5).
- Three faults of the design review are open (M2, the temperature part of
  M3, and M5).
- CI takes longer than its 30-minute aim.
