# vref_core layout notes

The PTAT core vref_core (cells/vref_core.sch, typed out by cells/gen_core_cells.py) is drawn by
layout/vref_core.tcl, a Magic Tcl script that places the kit's devices by loops over one pattern
for each matched group and joins them with straight straps. `make layout` runs it and writes
build/layout/vref_core.gds, and `make extracted` writes the extraction that every bench simulates
(about 6 s for both). Nothing built is committed. `make doc/vref_core_layout.png`
(layout/plot_layout.py) draws the picture below, in which every unit is named by its device in
the circuit (d for a dummy) and every port at the left edge.

![vref_core layout](vref_core_layout.png)

## Floorplan

The cell is 286.3 um by 215.1 um (61,585 um2, figure vref_core.area_um2 of `signoff run
signoff/vref_core.toml`), an aspect ratio of 1.33. The NMOS forcing pair fills the top in three
rows, with the bias mirror MNU and MNK in the slot at the left end of the middle row. Under it a
channel of nine Metal3 tracks (VSS, SU, VBP, VBPC, e1, x, nbu, e2, VBE3) joins the blocks. Below the
channel the PMOS block sits over the resistor row on the left, and the npn array takes the right.
The NMOS rows reach the channel through Metal4 verticals over their right-hand dummies (nbu over the
bottom row's left-hand one), and the blocks below reach it through Metal4 risers, none of which
crosses a matched unit.

| Block | Placement | Ties |
|---|---|---|
| NMOS forcing pair | 3 rows of 9 fingers of 30u/30u at 31.2 um pitch, rows 34.3 um apart; MNU and MNK (10u/2u) in the first slot of the middle row | substrate ring, and a tie row between each two rows (ThickGateOx ties) |
| PMOS block | 14 upright half units at 4.5 um pitch (mirror 2u/20u, cascode 2u/2u above it); MPB 1.85u/20u, MPU 4u/20u and two dummies lying flat beside them | n-well tie ring to VDD |
| rppd row | 56 units (2u x 38.3u, bar 0) at 3 um pitch | substrate ring |
| npn13G2 array | 15 x 14 units of the kit's fixed cell (sg13g2_pr.gds) at 6.7 um x 7.11 um, so that the units' pSD abut | a contacted substrate tie row between each two rows of units |

Every port is labelled in the top cell and reaches the cell's left edge, 0.3 um past the
thick-oxide marker that the GDS grows round the NMOS ring:

| Port | Layer |
|---|---|
| VSS, SU, VBP, VBPC, VBE3 | Metal3, the channel's tracks |
| RCT, VREF | Metal2, tracks above the resistor row |
| VDD | Metal2, from the n-well ring |

The inner nets e1, x, nbu and e2 are labelled on their channel tracks, and each mirror unit's
joint to its cascode carries its net's name (n1a, n1b, n1c, n1d, n2, n3). The extraction keeps
these names: the matching check tells the devices apart by them, and the headroom bench finds
MPU, MNU and MNK on nbu.

## Matching

**npn array.** Inside a ring of dummy units, 13 x 12 units hold Q1 (16) on a lattice of every
third unit, Q3 (8) in two columns, Q2 (128) in the rest, and dummies at the four corners. Q1,
Q2 and Q3 are each point-symmetric about the array's centre. Every used row carries the same
three Metal3 tracks (e1, e2, VBE3) over all its units, and each unit reaches its own track
through a Metal2 stub, so every unit has the same metal over it. Three Metal4 straps over the
right-hand column of dummies gather the tracks. Every dummy has its emitter, base, collector
and substrate on VSS.

**Resistor row.** The 52 units lie in the order COPCOPCOCPCOCPOCPCOCPOCPOC followed by its
mirror image (P for R_PTAT, C for R_CTAT, O for R_OUT), with two dummies on VSS at each end.
Within R_PTAT and R_CTAT the outer two pairs of units form the four in parallel and the inner
pair the two in parallel, so each part of each string is symmetric about the row's centre. The
strings are wired in position order on Metal2 tracks above and below the row, assigned left edge
first, and no metal crosses a unit. RCT and VREF run on to the left edge, and x and e2 rise to
the channel right of the PMOS block.

**PMOS block.** The mirror row reads dummy, MP1A, MP1A, MP2, MP1B, MP1B, MP3, MP3, MP1C, MP1C,
MP2, MP1D, MP1D, dummy, each cascode standing above its mirror unit. Every unit is a half unit,
since two 2u halves carry 2% more current than one 4u unit at the same gate voltage in the kit's
models (design notes, vref_core layout). Gates leave past the ends of the channels: mirror gates
down to a Metal2 VBP bus under the row, cascode gates up to the VBPC track, drains up to the SU,
VBP and VBE3 tracks. Neighbouring halves of one device share a Metal1 joint, and MP2's two halves
are joined on Metal2. At the block's right end a column of flat devices reads, bottom up, dummy,
MPB, dummy, MPU; the script sets their sizes in one place and places them from those sizes. Their
left ends reach a VDD column beside them, MPU's gate reaches the VBP bus on Metal2 and its drain
rises to nbu's channel track on Metal4. Dummies have gate, source and drain on VDD.

**NMOS forcing pair.** The rows read, top first, D A B A A A B A D, U A A A d A A A D and
D A B A A A B A D (A a finger of MN1, B of MN2, U the slot of the bias mirror, D a dummy on VSS, d
the centre dummy with every terminal on e1). MN1 and MN2 are point-symmetric about the centre
finger. MNU and MNK stand side by side in the slot, where their sizes can change without moving
the pair. Their gates are strapped above them and taken to nbu's Metal4 vertical, which runs down
over the bottom row's left-hand dummy to the channel. Their sources drop to the tie row under the
middle row, and MNK's drain to the row's VBPC track. Each row's gates are strapped above it, MN1's
drain meets its gate at the finger's corner outside the channel, and sources and drains drop to
the row's own tracks below it, so no finger has metal over its gate.

## Matching check (layout/match_check.py)

The check reads the GDS and the schematic's netlist (build/xschem/vref_core.spice). It flattens
the cell, joins its conductors into nets with KLayout and names the nets by the top cell's
labels. A unit is a MOS channel (GatPoly over Activ), a resistor body (PolyRes) or an npn13G2
(TRANS), with the nets of its terminals. A unit belongs to the schematic device whose terminals
carry the same named nets, and units in series through unlabelled nets (the resistor strings)
count as one device with the named nets at its ends. A unit that could belong to two devices, or
a device whose drawn gate or body area (its unit count for an npn13G2) differs from the
schematic's by more than 1%, stops the check. For each matched group it prints the largest
distance between the area-weighted centroids of its members and the largest difference, on any
one metal, between the metal areas over two of its units; for each member it prints the unit
count, the centroid and the least and greatest metal area over one unit. It takes about 1.5 s.

The bench matching and its rows are in signoff/parts/bench_matching.toml, included by
signoff/girder_vref.toml beside the rules bench, since signoff takes a command bench in the core's
own configuration (kind analog) only when it reads the extracted netlist. The rows hold each
centroid distance to 0.05 um and each metal difference to 0.01 um2.

| Group | Centroid distance (um) | Metal difference (um2) |
|---|---|---|
| Q1:Q2:Q3 | 0 | 0 |
| R_PTAT:R_CTAT:R_OUT | 0 | 0 |
| MP1:MP2:MP3 | 0 | 0 |
| MC1:MC2:MC3 | 0 | 0 |
| MN1:MN2 | 0 | 0 |

The npn units each have 15.90 um2 of metal over them, the other units none. Measured the same
way, with the inner nets labelled in a copy, the drawing that this one replaced read 22.98 um2
for the resistors (Metal4 of e2 over one R_PTAT unit), 23.0 um and 2.40 um2 for the mirror
(Metal4 of VBP over MP2's gate), 23.0 um for the cascodes and 0 for the rest.

## Rules measured on the drawn core

The kit's DRC deck finds no violation (`signoff run signoff/vref_core.toml`, drc). The project's own
measure of LU.b and of the wide-metal spaces (layout/check_rules.py, bench rules) finds no
violation: every N+ area outside a well (28 of them) lies within 16.75 um of a substrate tie, the
least space beside wide Metal1 is 0.27 um and beside wide Metal3 and Metal4 0.30 um, and no metal is
wider than 10 um.

## Extraction and selft

signoff's extraction writes each npn13G2 with nx alone, so the kit's default selft=1 returns on
all 210 units and dummies. layout/selft0.py writes build/extracted/vref_core_selft0.spice from
build/extracted/vref_core.spice, adding selft=0 to every npn13G2 instance, leaving out the 58
dummy units whose four terminals are all on VSS (design notes, failure T10), and changing no
other line. The simulated core thus holds the schematic's 152 npn13G2 instances, beside 60 MOS
instances (32 sg13_hv_pmos and 28 sg13_hv_nmos, dummies included) and 56 rppd units. The script
refuses an input with no .subckt, no .ends or no npn13G2, and it refuses to write an output in
which any npn lacks selft=0 (tests/test_selft0.py). Both signoff/vref_core.toml and the vref_core
entry of signoff/girder_vref.toml simulate this file. `make extracted` runs `signoff extract`
with the own_extraction entry emptied, since signoff refuses to extract while the file that it
names does not exist yet.

## Results

All figures below come from the extracted core (build/extracted/vref_core_selft0.spice) unless
marked schematic.

`signoff run -j 2 signoff/vref_core.toml` ends in SIGNOFF PASS: DRC with no violation, LVS with
234 devices and 8 ports matching, 3764 fF of wiring, and the planted fault caught.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_dvbe: dV_BE / V_T of Q1:Q2, core and start-up cell (core_alone) | 3.38 to 3.69 | 3.5475 | 3.5082 | 3.6090 |

The schematic gives the same three values to five digits (`signoff sim signoff/vref_core.toml
core_alone --corner CORNER --samples 0 --schematic`), and the bench's own copy of VBP reads I_U
2.0631 uA on both (tt, 27 C), since the schematic's units are 2u halves too.

The whole-IP bench core_start ran its 18 cases on the extracted core in run CI-6fb9fbf (gear
integration, design notes T23). I_U is read by the bench's own 4u/20u copy of VBP, which carries about
2 % less than a unit of two 2u halves (design notes, A12).

| Corner, temperature | t_settle_us, 10 us ramp | I_U (uA) |
|---|---|---|
| tt, -40 C | 12.24 | 1.591 |
| tt, 27 C | 9.39 | 2.063 |
| tt, 125 C | 10.33 | 2.746 |
| slow_cold, -40 C | 11.91 | 1.442 |
| slow_cold, 27 C | 10.23 | 1.872 |
| slow_cold, 125 C | 15.54 | 2.493 |
| fast_hot, -40 C | 11.38 | 1.768 |
| fast_hot, 27 C | 9.09 | 2.293 |
| fast_hot, 125 C | 8.04 | 3.050 |

With the 1 ms ramp every run settles before the ramp ends (t_settle_us 0).

## Planted faults

tests/faults/rctat_dummy_strapped.patch straps the inner end dummy at the right of the resistor
row into R_CTAT's four units in parallel. R_CTAT then ends in five units in parallel and I_CTAT
rises by 0.3%, a shift too small for any bench row to see. LVS catches it (`XRC19 is rppd W=8
L=38.3 in the schematic and W=10 L=38.3 in the layout`), as the [[fault]] entry in
signoff/vref_core.toml expects.

tests/faults/q1_q2_swap.patch exchanges one Q1 unit with the Q2 unit beside it, every connection
kept, so LVS still matches. The matching row match_npn_centroid catches it: Q1's centroid moves
0.42 um and lies 0.47 um from Q2's (the [[fault]] entry in signoff/girder_vref.toml).
