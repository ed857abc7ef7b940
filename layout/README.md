<!-- ------------------------------------------------------------------------
     README.md  Drawn layout of the VCO tank core
     ------------------------------------------------------------------------ -->

# Drawn tank core

## 1 Design

The core `vco_core` is drawn by one Magic Tcl script, `vco_core.tcl`. The
kit's device generators draw every transistor, MIM and poly resistor; the
script places them and wires them. It reads every device size, and the
wiring of the varactor slices, from the schematic netlist
`build/xschem/vco_core.spice`, so a resize in the schematics reaches the
layout through `make netlists layout` with no edit to the script.

    make layout                          # build/layout/vco_core.gds and .mag
    signoff run signoff/vco_core.toml    # DRC, LVS, extraction, row, fault
    $PYTHON_EXE doc/plot_layout.py       # doc/vco_core_layout.png

The tank axis runs vertically through the middle of the cell. Two metal4
buses on it carry tankp (left) and tankn (right) from the coil terminals at
the top edge down through every section. Everything on the tankn side
mirrors the tankp side about the axis.

Two drawing choices keep the tank's wiring capacitance down. In every
multi-finger device the metal1 of each source and drain stripe covers only
the half of the stripe that holds its via1 (the generator's source and
drain via coverage), so neighbouring stripes of the two terminals face each
other on local interconnect alone. Every MIM is contacted on a 1.2 um strip
down the middle of its top plate (the generator's contact coverage), and
the metal4 riser to the tank strap has the same width. Magic counts metal4
over the capm as coupling to the bottom plate, although the top plate
shields it in silicon, so a full-width contact adds about 7 fF to every
array unit in the extraction.

## 2 Floorplan

The sections are stacked from the coil terminals down as follows.

| Section    | Contents                                                                                   |
|------------|--------------------------------------------------------------------------------------------|
| pair       | tank rails, two PMOS rows about one vdd rail, tank rails, NMOS row, tail row; a dummy block at both ends of every row |
| varactor   | padding and coupling MIMs under a metal4 tank strap, four slice rows, gate resistors, bank enables |
| array      | three rows of six units a side, each row under its own metal4 tank strap                    |

Device terminals drop onto horizontal metal2 rails between the rows, gates
and taps on metal1 and sources and drains on metal3. Each block's two
metal2 bands lie on the side of their own rails (the second PMOS row is
flipped), so no jumper crosses the band of the other terminal. The first
PMOS row takes its drains and gates up to the tank rails at the top edge
and the second down to the tank rails under it. No tank rail runs beside a
vdd or vss rail. Rails of one net in several sections join on metal3
spines at the left edge, where every port but tankp and tankn is labelled.

## 3 Matching

The wide pair and tail devices are split into equal blocks. Each PMOS row
holds MP1 MP2 MP2 MP1 and the next MP2 MP1 MP1 MP2; the NMOS row holds MN1
MN2 MN2 MN1; the tail row holds four MT blocks. Dummy blocks have every
terminal on their rail (vdd for PMOS, vss for NMOS).

The array slots of one half are listed below from the tank axis outward,
where D is a dummy unit (MIM and switch with every terminal on vss).

| Row    | Slots         |
|--------|---------------|
| top    | 3 3 2 3 3 D   |
| middle | 1 2 0 2 1 D   |
| bottom | 3 3 2 3 3 D   |

The top and bottom rows mirror each other and the middle row mirrors
itself, so the units of every bit have their centroid at the middle of the
half, and with the mirrored tankn half, at the middle of the array.

## 4 Results

The figures below are from `make layout extracted` and `signoff run
signoff/vco_core.toml` (SIGNOFF PASS) on the array unit of 9.61 um and the
padding of 2.6 um. They move with every resize. The wiring capacitance is
the sum of the extracted capacitors on each tank node.

| Item                                              | Figure                           |
|---------------------------------------------------|----------------------------------|
| size                                              | 218 x 344 um                     |
| DRC (KLayout deck and Magic), LVS                 | clean, match                     |
| devices in the extracted netlist                  | 964 (151 after merging)          |
| wiring capacitance on tankp, tankn (all nets)     | 328 fF, 329 fF                   |
| array step ratio 0111 to 1000 over 0000 to 0001   | 0.995 (tt, ss_cold, ff_hot)      |

The wiring capacitance of tankp splits over the other nets as follows.

| Net                        | fF   |
|----------------------------|------|
| vss                        | 92   |
| tankn                      | 78   |
| vdd                        | 74   |
| tail of the pair           | 20   |
| MIM bottom plates          | 57   |
| control and bias rails     | 7    |

Nearly all of the capacitance to vdd and to the tail, and about 45 fF of
that to tankn, lies inside the pair's blocks, between each gate and its
source and drain contacts and between the source and drain stripes. Most
of the rest is the tank rails and buses over the substrate.

Magic extracts every finger as a device of its own, so the extracted core
simulates about five times slower than its schematic (the startup bench
at tt took 91 s against 19 s on the earlier drawing).
