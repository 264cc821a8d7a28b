# GOOD's trips with mismatch

supply_ok's threshold comes from two diode branches on the divided VDD, compared by a PMOS pair
over a degenerated NMOS mirror (design notes, supply_ok, A14 and A15). With the first sizes
(a 2u/4u mirror, RT1 of 27 units, commit 018c25b) GOOD rose at 2.552 to 2.585 V and fell at
2.433 to 2.466 V without mismatch (run CI-018c25b), inside the rows' 2.4 to 2.7 V and 2.2 to
2.6 V. With mismatch the rising trip had a sigma of 40 to 49 mV over 30 draws at ss_hot,
ff_hot_low and ss_cold, three sigma reached 2.72 V at ff_hot_low (doc/crossings.md), and over
220 draws there GOOD never rose in 5 on that corner's 2.7 V supply. The aim is three sigma
inside both ranges at every corner. Attempt 4 is the product.

A 1 mV source in series (scratch copies of supply_trip at ff_hot_low and ss_cold) gives each
term's weight on good_rise, and the kit's draws give its sigma:

| Term | good_rise per mV | Draw (sigma) | good_rise (sigma, 27 C) |
|---|---|---|---|
| pair MPA / MPB, 10u/8u | 22 mV | 0.50 mV a device | 16 mV |
| mirror MNL / MNO, 2u/4u | 9 mV | 2.5 mV a device | 31 mV |
| QA, 4 units | 18 mV | 2.6 mV / 2 | 23 mV |
| QB, 32 units | 16 mV | 2.6 mV / 5.7 | 7 mV |

The resistors add little: a rppd unit of 0.5u/100u draws 0.30 % (200 units in one scratch
operating point), so the divider's ratio moves the trip by about 1.3 mV. The npn terms grow with
V_T, so the sum is about 43 mV at 27 C and 47 mV at 125 C, as the draws show.

Attempts 1 to 3 also lowered the divider's tap, RT1 from 27 to 26.5 units (a half unit of two
in parallel), to move both trips about 26 mV down towards the middle of their ranges. Each was
run from a clean clone of commit 018c25b with cells/gen_core_cells.py changed, by
`signoff sim signoff/girder_vref.toml supply_trip --corner tt,slow_cold,fast_hot` (extracted
core) and `signoff sim crossings/girder_vref_crossings.toml supply_trip` (schematic core). The
dip figure is the time from VDD passing 2.3 V to GOOD's fall in a scratch copy of supply_trip
whose VDD falls to 2.0 V in 1 us at 250 us. On the landed circuit it reads 0.63 / 0.66 /
0.53 us at tt / slow_cold / fast_hot, 27 C.

## Attempt 1: mirror 4u/8u over 10 units of degeneration

Aimed at the mirror's term (a quarter of the V_th draw per device at four times the area, and
half the weight). GOOD did not rise at all in five of the seven runs at 125 C (tt, slow_cold,
ff_hot_low, sf_hot and ss_hot), and rose at 3.07 V at fs_hot and 3.57 V at fast_hot. The
degeneration's drop, about 0.3 V at 125 C, lifts OUTN's low level towards the threshold of the
second stage's MNC. The cause is inferred from the circuit and was not probed. The supply_trip
run at tt, -40 C stopped at the core's Q2 unit x116 (T24).

## Attempt 2: mirror 4u/8u over 5 units

GOOD rose at 2.518 to 2.549 V and fell at 2.397 to 2.428 V at every corner and temperature that
ran, 35 mV lower than before where 26 mV was aimed at. In the dip GOOD fell 0.81 / 0.83 /
0.73 us after VDD passed 2.3 V, against 0.63 to 0.66 us on the landed circuit, close to
dip_ready_low's 1 us. The run at tt, -40 C stopped as in attempt 1. Not taken further for the
speed.

## Attempt 3: mirror 3u/6u over 5 units

The mirror's weight fell to 8.3 mV per mV (ff_hot_low) and its draw to 1.65 mV a device. GOOD
rose at 2.520 to 2.550 V and fell at 2.399 to 2.430 V (tt, slow_cold, fast_hot at -40, 27 and
125 C, and ff_hot_low and ss_hot). The run at tt, -40 C stopped as before and went through
with `cshunt=1e-17` added to the bench's options (2.530 / 2.407 V). In the dip GOOD fell 0.73 /
0.73 / 0.66 us after VDD passed 2.3 V. Over 30 draws (crossings configuration, schematic core):

| Figure | ss_hot | ff_hot_low |
|---|---|---|
| good_rise mean / sigma (V) | 2.514 / 0.041 | 2.546 / 0.039 |
| good_rise lowest to highest (V) | 2.445 to 2.608 | 2.483 to 2.635 |
| good_fall mean / sigma (V) | 2.399 / 0.039 | 2.423 / 0.036 |
| good_fall lowest to highest (V) | 2.331 to 2.489 | 2.364 to 2.507 |

Three sigma now lie under 2.7 V at ff_hot_low (2.661 V), but reach 2.391 V at ss_hot, under the
2.4 V bottom of good_rise, so the tap went down too far. The attempt is kept on branch
tripmargin.

## Attempt 4: mirror 3u/6u and RT1 of 26.75 units (the product)

RT1 takes a half and a quarter unit (two and four units in parallel). Without mismatch GOOD
rises at 2.536 to 2.566 V and falls at 2.414 to 2.446 V at tt, slow_cold and fast_hot, -40, 27
and 125 C (run CI-4f4616c), and at 2.536 / 2.566 V at ss_hot / ff_hot_low (crossings
configuration). In the dip GOOD falls 0.73 / 0.72 / 0.67 us after VDD passes 2.3 V. 30 draws at
ff_hot_low rise at 2.507 to 2.660 V (mean 2.575 V, sigma 47 mV): the mismatch draws are dealt
afresh with the five more rppd units, and 30 draws do not tell a sigma within a sixth.
Over 55 draws at each of ff_hot_low and ss_hot (seed 7000, stopped after 55) GOOD rose at
2.447 to 2.690 V (mean 2.562 V, sigma 44 mV) and 2.412 to 2.664 V (mean 2.532 V, sigma 46 mV),
and fell at 2.330 to 2.560 V and 2.303 to 2.543 V. Every draw rose within 2.4 to 2.7 V, but
three sigma of the rising trip reach 2.694 V at ff_hot_low and 2.395 V at ss_hot, just inside
and just outside the range. The sigma fell by about a tenth, not by the sixth that the terms
promised, so one of the terms is larger than its estimate or one is missing. The aim is not
met.

The new matrix brought back the npn13G2 stalls in three benches: supply_trip at tt, -40 C,
core_start's 1 ms ramp at fast_hot, -40 C (run CI-1c4fd7a) and trim at tt under the planted
fault trim_bit5_shunt (run CI-3a5bf04). They now take cshunt 1e-17, and core_start a 0.2 us
step limit on that ramp (design notes, T24).

## What would close it

The QA term is the largest left (about 30 mV at 125 C). QA of 8 units with QB of 64 would take
about a third off both npn terms, at 36 more npn13G2 in every whole-IP run.
