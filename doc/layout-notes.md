# vref_core layout notes

The PTAT core vref_core (cells/vref_core.sch, typed out by cells/gen_core_cells.py) is drawn by
layout/vref_core.tcl, a Magic Tcl script that places the kit's devices by loops and joins them with
straight straps. `make layout` runs it and writes build/layout/vref_core.gds, and
`make extracted` writes the extraction that every bench simulates. Nothing built is committed.
The script was written for this cell alone, and doc/vref_core_layout.png (made by
layout/plot_layout.py) shows the result.

![vref_core layout](vref_core_layout.png)

## Floorplan

The cell is 473.2 um by 149.7 um (71,047 um2, figure vref_core.area_um2 of
`signoff run signoff/vref_core.toml`). The NMOS forcing pair is one row along the top. The npn
array, the resistor row and the PMOS block sit in a row along the bottom. A channel of nine
Metal3 tracks runs between the two rows, one track for each net that joins the blocks (VSS, SU,
VBP, VBPC, e1, x, es, e2, VBE3). The NMOS row reaches the channel with Metal2 stubs, and the
blocks below reach it with Metal4 risers.

| Block | Placement | Ties |
|---|---|---|
| npn13G2 array | 13 x 13 units of the kit's fixed cell (sg13g2_pr.gds) at 6.7 um x 7.11 um, so that the units' pSD abut | a contacted substrate tie row between each two rows of units |
| rppd row | 49 units (2u x 38.3u, bar 0) at 3 um pitch | substrate ring |
| NMOS row | 15 fingers of 30u/30u at 31.2 um pitch | substrate ring (ThickGateOx ties) |
| PMOS block | mirror row, cascode row above it, bias diode row on top, in one n-well | n-well tie ring to VDD |

Ports are labelled in the top cell: VSS, SU, VBP, VBPC and VBE3 on their channel tracks (Metal3),
RCT and VREF on the Metal1 ends of their resistor strings, and VDD on the n-well ring (Metal1).

## Matching

The npn array uses 11 x 11 positions inside a ring of dummy units. Q1 (12 units) and Q3 (8 units)
are placed in point-symmetric pairs about the centre unit, which is QS. Four more dummies fill the
corners of the inner 11 x 11 and Q2 takes the other 96 positions, so the centroids of Q1, Q2 and
Q3 coincide at the centre. Every dummy has its emitter, base, collector and substrate on VSS.
Each used row carries four Metal3 tracks (e1, e2, VBE3, es), and each unit reaches its own track
through a Metal2 stub and a Via2. Four Metal4 straps at the right edge gather the tracks.

The resistor row holds 45 units between two dummies at each end, in the order
OCPCOCOCCOPCOCOCCPOCOCPCOCOPCCOCOCPOCCOCOCPCO (P for R_PTAT, C for R_CTAT, O for R_OUT). The order
is symmetric about the centre unit, so the three strings share one centroid. Within R_CTAT the
inner pair of C units forms the two units in parallel and the two outer pairs form the four in
parallel. Each string is wired in position order, its joints alternating between the Metal2 tracks
above and below the row, and the tracks are assigned left edge first.

The NMOS row reads D A B A A B A S A B A A B A D (A for a finger of MN1, B for MN2, S for MNS, D
for a dummy), mirror-symmetric about MNS. The PMOS mirror row reads dummy, MP1A, MP2, MP3, MP1B,
dummy, so MP1 (two units) is centred on the row. Each cascode sits above its mirror unit with the
same order, and MPB lies between two dummies. Dummy MOS have gate, source and drain tied to their
bulk net.

## Rules measured on the drawn core

The kit's DRC deck finds no violation (`signoff run signoff/vref_core.toml`, drc). The project's
own measure of LU.b and of the wide-metal spaces (layout/check_rules.py, bench rules, rows lu_b
and metal_wide in signoff/girder_vref.toml) finds no violation: every N+ area outside a well lies
within 16.75 um of a substrate tie, the least space beside wide Metal1 is 0.27 um and beside wide
Metal2 0.42 um, and no metal is wider than 10 um (`signoff sim signoff/girder_vref.toml rules
--corner tt`).

## Extraction and selft

signoff's extraction writes each npn13G2 with nx alone, so the kit's default selft=1 returns on
all 169 units and dummies. layout/selft0.py writes build/extracted/vref_core_selft0.spice from
build/extracted/vref_core.spice, adding selft=0 to every npn13G2 instance, leaving out the 52
dummy units whose four terminals are all on VSS (design notes, failure T10), and changing no
other line. It refuses an input with no .subckt, no .ends or no npn13G2, and it refuses to write an
output in which any npn lacks selft=0 (tests/test_selft0.py). Both signoff/vref_core.toml and
the vref_core entry of signoff/girder_vref.toml simulate this file. `make extracted` runs
`signoff extract` with the own_extraction entry emptied, since signoff refuses to extract while
the file that it names does not exist yet.

## Results

All figures below come from the extracted core (build/extracted/vref_core_selft0.spice) unless
marked schematic.

`signoff run -j 2 signoff/vref_core.toml` ends in SIGNOFF PASS: DRC with no violation, LVS with
174 devices and 8 ports matching, 2823 fF of wiring, and the planted fault caught.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_dvbe: dV_BE / V_T of Q1:Q2, core and start-up cell (core_alone) | 2.70 to 2.95 | 2.838 | 2.806 | 2.887 |

The schematic gives the same three values to four digits (`signoff sim signoff/vref_core.toml
core_alone --corner CORNER --samples 0 --schematic`). The ideal value is ln 16 = 2.773.

The whole-IP bench core_start was run on the extracted core and on the schematic
(`signoff sim -j 2 signoff/girder_vref.toml core_start --corner tt --samples 0`, the same with
`--schematic`, and at slow_cold with `--at temp=-40`). No run stalled at -40 C.

| Corner, temperature | t_settle_us, 10 us ramp, extracted | schematic | I_U (uA), both |
|---|---|---|---|
| tt, -40 C | 10.57 | 10.07 | 1.633 |
| tt, 27 C | 9.51 | 9.03 | 2.106 |
| tt, 125 C | 7.69 | 7.31 | 2.787 |
| slow_cold, -40 C | 12.87 | 11.81 | 1.480 |

The extracted core, with its wiring and dummies, starts 5 to 9% later. The settled currents agree
to four digits,
and t_settle_us is 0 after the 1 ms ramp in every case.

## Planted fault

tests/faults/rctat_dummy_strapped.patch straps the end dummy resistor at position 47 into R_CTAT's
group of four in parallel. R_CTAT then ends in five units in parallel and I_CTAT rises by 0.3%,
a shift too small for any bench row to see. LVS catches it (`XRC19 is rppd W=8 L=38.3 in the
schematic and W=10 L=38.3 in the layout`), as the [[fault]] entry in signoff/vref_core.toml
expects.
