# Crossings of the specification's ranges

The locked corners pair slow devices with the cold end and the lowest supply (slow_cold) and fast
devices with the hot end and the highest supply (fast_hot), with the passives and the HBT on the
same side as the MOS. The crossings below take the combinations that those corners leave out:
slow MOS hot, fast MOS hot at the lowest supply, passives and HBT at the extreme opposite to the
MOS, and the skewed MOS corners. Each block's shortest bench runs once at each crossing, outside
CI. All figures are schematic.

The configuration is crossings/girder_vref_crossings.toml. It includes the block benches of
signoff/parts (bench_core, bench_amp, bench_logic) but not the locked limits, and holds the
corners and rows below. The rows repeat the block rows of signoff/girder_vref.toml at each
corner's own temperature (the trim rows at 27 C, where their limits are defined), and hold the
latch and the level shifters to their function. The run is

    make crossings

which runs `signoff sim crossings/girder_vref_crossings.toml core_start supply_trip trim loop
amp_ol dac latch levels -j 2 --out build/crossings` and leaves build/crossings.log and
build/crossings/spec/table.md and values.csv. It fails (exit 1) while any row is missed or not
measured. It took 12 minutes 19 seconds of wall time on 2 cores (24 minutes of CPU time).

## Corners

| Corner | MOS | VDD (V) | VDDD (V) | Temperature (C) | rppd, MIM, HBT |
|---|---|---|---|---|---|
| ss_hot | ss | 2.7 | 1.08 | 125 | bcs |
| ss_cold | ss | 2.7 | 1.08 | -40 | bcs |
| ff_hot_low | ff | 2.7 | 1.32 | 125 | wcs |
| sf_cold | sf | 2.7 | 1.08 | -40 | typical |
| fs_cold | fs | 2.7 | 1.08 | -40 | typical |
| sf_hot | sf | 3.6 | 1.32 | 125 | typical |
| fs_hot | fs | 3.6 | 1.32 | 125 | typical |

## Results

From `make crossings` at commit 62a755c (the configuration as committed; the later commits
change only the rule check and documents). A dash is a run that gave no value.

| Row (bench) | Limit | ss_hot | ss_cold | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| core_start, 10 us ramp (core_start) | <= 20 us | 7.08 | 11.48 | 7.32 | 11.32 | 11.23 | 7.33 | 7.47 | met |
| core_start, 1 ms ramp (core_start) | <= 20 us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| good_rise (supply_trip) | 2.4 to 2.7 V | **2.179** | 2.4995 | 2.529 | 2.506 | 2.506 | 2.521 | **2.089** | missed at ss_hot, fs_hot |
| good_fall (supply_trip) | 2.2 to 2.6 V | **2.165** | 2.408 | 2.436 | 2.404 | 2.407 | 2.429 | **2.0675** | missed at ss_hot, fs_hot |
| trim_span_lo at 27 C (trim) | -60 to -40 mV | -45.26 | -45.26 | -45.45 | -45.38 | -45.34 | -45.56 | -45.53 | met |
| trim_span_hi at 27 C (trim) | 40 to 60 mV | 44.04 | 44.04 | 44.21 | 44.14 | 44.10 | 44.31 | 44.28 | met |
| trim_mid_step at 27 C (trim) | 0.5 to 2.5 mV | 1.227 | 1.227 | 1.236 | 1.233 | 1.228 | 1.253 | 1.250 | met |
| pm_ctat (loop) | >= 60 deg | 82.5 | 76.7 | 87.6 | 79.4 | 80.6 | 84.5 | 85.4 | met |
| dac_lsb (dac) | 0.45 to 0.55 mV | 0.531 | 0.517 | 0.505 | 0.500 | 0.506 | 0.509 | 0.516 | met |
| dac_range_neg (dac) | >= 15.5 mV | 16.99 | 16.54 | 16.17 | 16.00 | 16.21 | 16.30 | 16.50 | met |
| dac_range_pos (dac) | >= 15 mV | 16.45 | 16.01 | 15.66 | 15.48 | 15.69 | 15.78 | 15.98 | met |
| amp_gain (amp_ol) | >= 60 dB | 97.5 | 106.6 | 98.5 | 106.5 | 106.3 | 95.1 | 99.7 | met |
| latch_pos, latch_neg (latch) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | met |
| latch_decision (latch) | <= 500 ns | 1.85 | 1.22 | 1.51 | 1.12 | 1.01 | 1.75 | 1.59 | met |
| ls_up_delay (levels) | <= 500 ns | 4.51 | 3.06 | 3.38 | - | 2.64 | 3.03 | 2.89 | not measured at sf_cold |
| ls_down_delay (levels) | <= 500 ns | 3.36 | 3.69 | 1.83 | - | 3.08 | 2.05 | 2.11 | not measured at sf_cold |

Other figures of the same run, with no row here:

| Figure (bench) | ss_hot | ss_cold | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| good_low_max_v, GOOD's highest level while VDD is below 2.2 V (supply_trip) | **2.200** | 0.129 | 0.037 | 0.122 | 0.109 | 0.066 | **2.200** |
| i_supply_ok_ua (supply_trip) | 5.96 | 4.00 | 4.83 | 3.61 | 3.61 | 5.67 | 5.67 |
| i_core_ua, the core's unit current (core_start) | 3.08 | 1.80 | 2.53 | 1.63 | 1.63 | 2.79 | 2.79 |
| ugf_khz of the loop (loop) | 816 | 936 | 590 | 790 | 783 | 696 | 696 |
| gbw_khz of the amplifier (amp_ol) | 1137 | 1215 | 809 | 1017 | 1001 | 963 | 957 |
| idd_amp_ua, idd_fol_ua (amp_ol) | 17.1, 14.8 | 10.0, 21.7 | 14.1, 12.4 | 9.1, 19.6 | 9.1, 19.6 | 15.6, 13.5 | 15.6, 13.5 |
| dac_step_mid_lsb (dac) | 0.995 | 0.985 | 0.995 | 0.985 | 0.985 | 0.995 | 0.995 |
| cal_shift_lsb (dac) | -0.503 | -0.499 | -0.503 | -0.499 | -0.499 | -0.503 | -0.503 |
| iavg_latch_ua (latch) | 0.170 | 0.160 | 0.212 | 0.181 | 0.182 | 0.297 | 0.298 |
| vmax_logic_in_v, highest logic input, against VDDD + 0.1 V (levels) | 1.122 | 1.161 | 1.349 | - | 1.148 | 1.356 | 1.351 |
| iq_ls_na, static current of a shifter pair (levels) | 0.54 | 0.09 | 16.0 | - | 0.10 | 7.0 | 2.07 |

## Where a block misses

**supply_ok raises GOOD early with slow NMOS, hot.** At ss_hot GOOD rises at VDD 2.18 V, at
fs_hot at 2.09 V, both under the 2.4 V row, and it is already high (2.2 V) while VDD is still
below 2.2 V on the way up. The two other hot crossings and every cold one hold the row. A
scratch copy of that run's deck (build/crossings/spec/supply_trip/ss_hot/run.sp, with meas
lines added for supply_ok's inner nodes at 1.40, 1.52, 1.65 and 1.95 ms, run by `ngspice -b`
with a .spiceinit that loads the kit's OSDI models) showed the cause: the threshold VTH is
still sagging with VDD when GOOD rises (0.80 V at VDD 2.05 V, 0.89 V at 2.23 V,
1.06 V once VDD reaches 2.63 V), so the divided VDD passes it early. The core-current check
(VCK against VTH) does not hold GOOD low, because its two branches are both copies on VBP and
sag together (VCK 0.79 V against VTH 0.80 V at 2.05 V, 0.90 V against 0.89 V at 2.23 V). A
calibration could then run on too low a supply. Mended (design notes, failure A8): the threshold
now comes from a bandgap comparator inside supply_ok and no longer follows the core's current;
figures below, under "After the mends". The case can stay as a CI row at a corner of ss, 2.7 V
and 125 C.

**levels stops at sf_cold.** ngspice stops with "timestep too small" at 21.003 us (node
vddd_l), just after a rising edge of the ls_up input, so no delay is measured at that corner.
The stop is numerical: scratch copies of that run's deck (build/crossings/spec/levels/sf_cold/
run.sp, run by `ngspice -b` with a .spiceinit that loads the kit's OSDI models) run through
with method=gear added to its .option line, and also with cshunt=1e-17 added instead. They give
tpd_up_ns = 2.81 and tpd_down_ns = 2.71 (gear), 2.81 and 2.72 (cshunt), with y_high_v = 2.7 V
and yd_high_v = 1.08 V.
Mended (design notes, T6): the stop was a bench fault, not a numerical one. The latch loading Y
had both inputs on ls_up's input, so each strobe asked it to resolve a perfect balance. Its inputs
now sit 2 % of VDD apart, and the deck runs through at sf_cold with its options unchanged.

## After the mends

supply_ok has a bandgap comparator of its own (design notes A8 and A9),
and the levels deck's load latch decides a real difference (T6). supply_trip and levels were run
again at each crossing, one run a bench and corner:

    signoff sim crossings/girder_vref_crossings.toml supply_trip --corner C --samples 0
    signoff sim crossings/girder_vref_crossings.toml levels --corner C --samples 0

for C in ss_hot, ss_cold, ff_hot_low, sf_cold, fs_cold, sf_hot and fs_hot. The supply_trip
figures are from the cells of commit b75adec. A whole `make crossings` at commit 5f1786a met every
row of the configuration. That commit had the comparator's npn as one and eight units, and GOOD
rose at 2.518 to 2.564 V and fell at 2.408 to 2.455 V. The levels figures below are from that
run, and every other row was as in the first table, within the last digit. The run took 11
minutes 49 seconds of wall time on 2 cores (23.5 minutes of CPU time). The later commits change
supply_ok alone, and no bench of that run but supply_trip holds it. All figures are schematic.

| Row or figure (bench) | Limit | ss_hot | ss_cold | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| good_rise (supply_trip) | 2.4 to 2.7 V | 2.511 | 2.509 | 2.551 | 2.518 | 2.519 | 2.530 | 2.532 | met |
| good_fall (supply_trip) | 2.2 to 2.6 V | 2.408 | 2.391 | 2.434 | 2.393 | 2.394 | 2.413 | 2.414 | met |
| good_low_max_v, GOOD's highest level while VDD is below 2.2 V (supply_trip) | - | 0.042 | 0.129 | 0.037 | 0.122 | 0.109 | 0.066 | 0.024 | |
| i_supply_ok_ua (supply_trip) | - | 4.93 | 3.48 | 3.99 | 3.14 | 3.14 | 5.18 | 5.18 | |
| ls_up_delay (levels) | <= 500 ns | 4.49 | 3.04 | 3.39 | 2.78 | 2.63 | 3.03 | 2.89 | met |
| ls_down_delay (levels) | <= 500 ns | 3.37 | 3.69 | 1.82 | 2.73 | 3.08 | 2.06 | 2.10 | met |
| vmax_logic_in_v, against VDDD + 0.1 V (levels) | - | 1.124 | 1.161 | 1.348 | 1.158 | 1.148 | 1.356 | 1.350 | |
| iq_ls_na (levels) | - | 0.54 | 0.09 | 16.0 | 0.09 | 0.10 | 7.0 | 2.07 | |

supply_ok draws less than before at every crossing (5.96 uA at ss_hot before, 4.93 now).
The same supply_trip deck at the locked corners, `signoff sim signoff/girder_vref.toml
supply_trip --corner X --samples 0` for X = tt, slow_cold and fast_hot (-40/27/125 C each, on the
drawn core's extraction, as that configuration simulates it):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| good_rise_v (2.4 to 2.7 V) | 2.523 / 2.525 / 2.530 | 2.532 / 2.537 / 2.549 | 2.515 / 2.515 / 2.516 |
| good_fall_v (2.2 to 2.6 V) | 2.390 / 2.399 / 2.414 | 2.403 / 2.415 / 2.436 | 2.384 / 2.391 / 2.402 |
| i_supply_ok_ua | 3.68 / 4.19 / 4.92 | 2.85 / 3.32 / 4.00 | 4.39 / 4.96 / 5.76 |

With mismatch, `signoff sim crossings/girder_vref_crossings.toml supply_trip --corner ss_hot
--samples 10 -j 2` gives good_rise 2.497 to 2.607 V (sigma 31 mV) and good_fall 2.395 to 2.501 V
(sigma 30 mV) over 10 samples.

`signoff sim signoff/girder_vref.toml core_start --corner tt --samples 0` gives 0 to 10.57 us
(10 us and 1 ms ramps, -40/27/125 C). That bench does not hold supply_ok. A scratch copy of its
slowest run (10 us ramp, -40 C) with supply_ok added on VBP settles in 11.33 us with the cells
from before and 11.06 us with the new ones: supply_ok's load on VBP shrank (two 2u/20u copies
became 1u/20u).

The whole IP holds supply_ok too. With the cells of commit b75adec, `signoff sim
benches/typical.toml startup --corner tt --samples 0 --at dip_at_us=90` (a VDD dip to 2.0 V
after READY) drops READY 0.76 us into the dip and raises it again at 179.25 us, with V_REF
1.0017 V and code 32. That configuration's start_up row reads the second READY and so reads
over 100 us there. `signoff sim signoff/girder_vref.toml psrr --corner tt --samples 0` gives
54.34 dB, the same as the cells from before (54.33 dB). `signoff sim signoff/girder_vref.toml
spread --corner slow_cold --samples 0` gives V_REF 1.003 V at code 32.

## supply_ok with every npn diode-connected

supply_ok's threshold comes from two diode branches compared by a PMOS pair (design notes,
A14). With its first sizes (a 2u/4u mirror, RT1 of 27 units), `signoff sim
crossings/girder_vref_crossings.toml supply_trip -j 3` on commit 063c890's circuit (schematic
core, as this configuration simulates it) gave:

| Figure (supply_trip) | Limit | ss_hot | ss_cold | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| good_rise | 2.4 to 2.7 V | 2.555 | 2.551 | 2.586 | 2.557 | 2.558 | 2.586 | 2.567 | met |
| good_fall | 2.2 to 2.6 V | 2.440 | 2.438 | 2.463 | 2.440 | 2.442 | 2.462 | 2.446 | met |
| good_low_max_v | - | 0.045 | 0.152 | 0.037 | 0.142 | 0.129 | 0.069 | 0.025 | |
| i_supply_ok_ua | - | 5.75 | 3.96 | 5.04 | 3.59 | 3.62 | 5.71 | 5.71 | |

With mismatch, `signoff sim crossings/girder_vref_crossings.toml supply_trip --corner
ss_hot,ff_hot_low,ss_cold --samples 30 -j 4` on commit 018c25b (the same supply_ok as 063c890)
gives the figures below. Three ss_cold draws stopped at the core's npn13G2 units ("timestep too
small") and are left out there.

| Figure (30 draws) | ss_hot | ff_hot_low | ss_cold (27) |
|---|---|---|---|
| good_rise mean / sigma (V) | 2.548 / 0.049 | 2.579 / 0.047 | 2.547 / 0.040 |
| good_rise lowest to highest (V) | 2.467 to 2.667 | 2.502 to 2.691 | 2.488 to 2.647 |
| good_fall mean / sigma (V) | 2.433 / 0.047 | 2.457 / 0.045 | 2.435 / 0.038 |
| good_fall lowest to highest (V) | 2.356 to 2.547 | 2.384 to 2.564 | 2.378 to 2.529 |

Every one of these draws is within the rows' ranges, but three sigma of good_rise reach 2.72 V
at ff_hot_low. Over 220 more draws at ff_hot_low (`--samples 200 --seed 7000`, stopped after
120, and `--samples 100 --seed 8000`, seeds CI does not use) GOOD never rose in 5, on that
corner's 2.7 V supply. The other 215 rose at 2.454 to 2.688 V (mean 2.583 V, sigma 46 mV) and
fell at 2.339 to 2.560 V.

With the 3u/6u mirror and RT1 of 26.75 units (design notes, A15) the crossings were run at
ss_hot and ff_hot_low only (`signoff sim crossings/girder_vref_crossings.toml supply_trip
--corner ff_hot_low,ss_hot --samples 30`, and `--samples 100 --seed 7000` at each, on the
circuit of commit 4f4616c). Without mismatch GOOD rises at 2.536 / 2.566 V and falls at 2.420 /
2.443 V at ss_hot / ff_hot_low. The other five crossings have not been run with these sizes.

With mismatch, 30 draws at ff_hot_low (default seed) rise at 2.507 to 2.660 V (sigma 47 mV).
The runs of 100 draws on seed 7000 were stopped after 55 draws at each corner:

| Figure (55 draws) | ss_hot | ff_hot_low |
|---|---|---|
| good_rise mean / sigma (V) | 2.532 / 0.046 | 2.562 / 0.044 |
| good_rise lowest to highest (V) | 2.412 to 2.664 | 2.447 to 2.690 |
| good_fall mean / sigma (V) | 2.416 / 0.043 | 2.439 / 0.041 |
| good_fall lowest to highest (V) | 2.303 to 2.543 | 2.330 to 2.560 |

Every draw rose, but three sigma of good_rise reach 2.395 V at ss_hot and 2.694 V at
ff_hot_low (pending, good_trip_margin).

## The trim span at the corners' own temperatures

A first run of `make crossings` at commit cad7f83 held the trim rows at each corner's own
temperature. In PTAT units the span follows absolute temperature, so it is outside the 27 C
limits at both ends without any fault (the same shrinking cold is in the design notes for
slow_cold). Its figures:

| Figure | ss_hot | ss_cold | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| trim_span_lo_mv | -60.77 | -35.42 | -60.19 | -35.57 | -35.53 | -60.32 | -60.29 |
| trim_span_hi_mv | 59.16 | 34.46 | 58.58 | 34.60 | 34.56 | 58.69 | 58.66 |
| trim_step_mid_mv | 1.611 | 0.963 | 1.606 | 0.970 | 0.967 | 1.632 | 1.628 |

Every other figure of that run equals the one above.
