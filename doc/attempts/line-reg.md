# Line regulation and 60 dB PSRR (rows line_reg and psrr_60db)

V_REF followed VDD through the core's unit current: MN2, the forcing pair's copy side, had its
drain on VBP, which follows VDD, and its drain conductance was about 98.5 % of the core's supply
path (doc/supply-paths.md). At 1 kHz the start-up cell's MPD, gate on VBP, was the next term.
Three attempts are recorded below. Attempt 3 met both rows on the schematic at every corner and
is kept on branch linereg, not in the product: it needs the core redrawn (last section), and it
raises V_REF's spread by a quarter to a half (the PMOS copies at twice the W/L), while the long
spread record already misses its 0.0045 at fast_hot (design notes, A13). Both rows stay pending
until the core is redrawn with a larger dV_BE that pays for the spread.

Every figure here is from the schematics of every block (`--schematic`: the drawn core is not
used), mismatch samples left out (`--samples 0`), run in /work/scratch/linereg/. Commands, from
the project's root:

    signoff sim signoff/girder_vref.toml line_reg psrr headroom --corner tt,slow_cold,fast_hot --schematic --samples 0 --out DIR -j 3
    signoff sim signoff/girder_vref.toml core_start tc trim loop --corner tt,slow_cold,fast_hot --schematic --samples 0 --out DIR -j 3
    signoff sim signoff/girder_vref.toml startup --corner tt --schematic --samples 0 --out DIR -j 3

`--corner` runs each bench at all three corners even where its row asks tt only (tc_code_typ,
tc_vref_typ); those rows are judged at tt below. line_reg is at 27 C; psrr and headroom at each
corner's own temperature and VDD (headroom at 2.7 and 3.6 V); core_start at -40, 27 and 125 C
with 10 us and 1 ms ramps.

## The rows as they stand (main at 97fe392, schematic)

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| line_reg_mv_v (limit 0.5) | 1.435 | 1.463 | 1.426 | missed |
| psrr_db (limit 60; psrr_1k 40) | 56.76 | 52.03 | 56.95 | psrr_60db missed |
| headroom_mv at 2.7 / 3.6 V (limit 100) | 164.2 / 166.0 | 127.6 / 138.0 | 141.5 / 188.3 | met |
| core_start, largest t_settle_us (limit 20) | 11.71 | 14.61 (125 C) | 10.82 | met |
| tc_ppm, best code, vref_best | 7.71, 32, 1.0002 V | 7.71, 28, 0.9989 V | 6.91, 34, 1.0002 V | met |
| pm_deg (loop) | 83.1 | 80.7 | 83.3 | met |
| trim_step_mid_mv, span lo / hi | 1.214, -44.4 / +43.2 | 1.195, -44.3 / +43.1 | 1.226, -44.5 / +43.3 | met |

The extracted core (the project's own figures, as in the brief) reads 1.44 / 1.46 / 1.43 mV/V
and 55.7 / 51.5 / 56.0 dB.

## Attempt 1: MNC2 on MN2 with the 4u/20u units (made before this record, not kept)

What: an NMOS cascode MNC2 between VBP and MN2's drain, gate at SU + I_U R_C (R_C in series
with one of the four units into SU), at the older core (Q1:Q2 12:96), with MPD's gate on VBPC
and the follower's R_B at 67 kOhm (doc/supply-paths.md, "The change that would close the rows").

Figures (not rerun here): line_reg about 0.08 to 0.11 mV/V and PSRR 64 to 66 dB at the three
corners, but the headroom row went negative at 2.7 V, 125 C. In the current design at fast_hot,
2.7 V MN2 has V_DS 0.445 V against PSP's vdss 0.193 V, and the PMOS units (2u/20u halves, W/L
0.2 at 2 to 2.7 uA) run at V_SG about 1.75 V and leave VBP at about 0.95 V; a cascode and MN2
need about 0.29 V each, 0.58 V in all.

Why not kept: no room for two NMOS devices under VBP at 2.7 V, 125 C (headroom_mv).

## Attempt 2: units twice as wide, MNC2 again, MPD on VBPC (not kept)

What: every device on VBP or VBPC twice as wide at the same length, in every block that copies
them, so that every ratio stays: core unit and cascode halves 4u/20u and 4u/2u, MPB 3.7u/20u, MPU
8u/20u; ptat_trim's halves 4u, series and M-2M devices 2u/20u and 2u/10u, their cascodes 2u/2u;
ctat_amp MU1 8u/20u, MU2 8u/2u; ctat_follower MP1 and MQ1 4u/50u, MP6 and MQ6 8u/2u; startup MD
and supply_ok MR, MK, MB 2u/20u; the benches' unit copies (core_start, core_alone, model) 8u/20u
and 8u/2u. MNC2 hv NMOS 40u/4u between VBP and m2 (MN2's drain), gate GC = SU + I_U RG, RG two
rppd units 0.5u x 100u (103 kOhm) between GC and SU carrying MC1D's unit current. MPD's gate on
VBPC (startup gets a VBPC port, spice/vref_analog.spice and benches/core_alone.sp pass it).
The headroom bench lists MNC2. Why: a unit's V_SG falls by about 0.2 V (1.44 to 1.25 V at
slow_cold, 2.7 V), VBP rises with it, and MNC2 fits under it.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| line_reg_mv_v | 0.0582 | 0.0593 | 0.0578 |
| psrr_db | 72.03 | 70.60 | 69.72 |
| headroom_mv at 2.7 / 3.6 V | **62.1 / 63.6** (MN2) | **45.5 / 47.1** (MN2) | **84.7 / 86.2** (MN2) |
| core_start, t_settle_us, 10 us ramp, -40 / 27 / 125 C | 15.75 / 10.28 / 15.00 | 12.14 / 16.61 / **20.80** | 15.06 / 11.49 / 12.21 |
| tc_ppm, best code, vref_best | 7.47, 30, **0.99449 V** | 7.88, 26, 0.99418 V | 8.19, 33, 0.99525 V |

Commands: the first one above (out /work/scratch/linereg/a2_rg2_q); `signoff sim
signoff/girder_vref.toml core_start --corner tt,slow_cold,fast_hot --at ramp_us=10 --schematic
--samples 0 --out /work/scratch/linereg/a2_rg2_cs -j 3` (the 1 ms ramp not run); tc as in the
second command (a2_tc). All schematic.

Why not kept: three rows missed. headroom: MN2 has V_DS 0.163 V against vdss 0.118 V at
slow_cold (I_U RG is PTAT, 0.15 V at -40 C, and MNC2's V_GS is about MN2's), and the units'
margin fell from 128 to 93 mV there (MPB's V_SG fell with the units'). core_start: twice the gate
area on VBP, 20.8 us at slow_cold, 125 C. tc_vref_typ: V_REF at the best code fell 5.7 mV at tt
(code 30, 0.99449 V against 0.995), traced in attempt 3.

## Attempt 3: same gate area at twice the W/L, wide MNC2, MNC1 on MN1 (on branch linereg, not landed)

What, against attempt 2:
- every device on VBP 1.4 times as wide and 0.7 times as long as at 4u/20u (units 2.8u/14u
  halves, MPU 5.6u/14u, quarter copies 1.4u/14u, M-2M devices 1.4u/7u, follower MP1 and MQ1
  2.8u/35u, ctat_amp MU1 5.6u/14u): W/L twice as large at the same gate area, so VBP's load,
  which sets core_start, stays; every cascode on VBPC twice as wide (halves 4u/2u, MU2, MP6, MQ6
  8u/2u, MSC and MTC 2u/2u), so the units' W/L to the cascodes' stays;
- MPB 2.38u/14u (1.7 instead of 1.85 times the 4u unit's 1.4): VBPC a little lower, so the units
  keep 0.1 V over V_DSsat at slow_cold;
- MNC2 160u/2u in four fingers, for a V_GS below MN2's, and RG two rppd units 0.5u x 115u
  (118 kOhm): MN2 keeps 0.1 V at slow_cold and MC1D, whose drain is GC, 0.13 V at fast_hot;
- MNC1, MNC2's fingers times four (640u/2u, 16 fingers) at 4 I_U between SU and MN1's drain d1,
  gate on GC. Without it (run a3a, otherwise equal) MN1 sat at V_DS 0.83 V and MN2 at 0.2 V, the
  pair's V_DS offset took 0.45 % off I_U (vptat_mid 0.39654 against 0.39832 V, trim at tt) and
  the best code at tt moved to 30 at 0.99566 V; with it, code 32 at 0.99950 V.

Run a3a (attempt 3 without MNC1): line_reg 0.0547 / 0.0565 / 0.0534 mV/V, psrr 67.31 / 65.84 /
67.02 dB, headroom 146.0 / 109.7 / 134.5 mV at 2.7 V, tc at tt 7.83 ppm/C at code 30, 0.99566 V
(first command and `signoff sim signoff/girder_vref.toml tc --corner tt --schematic --samples 0
--out /work/scratch/linereg/a3a_q_tc -j 3`).

Attempt 3 as kept (runs a3b_q, a3b_q_tc, a3b_all, a3b_startup):

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| line_reg_mv_v | 0.0545 | 0.0563 | 0.0532 | met |
| psrr_db | 69.16 | 67.71 | 68.25 | psrr_60db and psrr_1k met |
| headroom_mv at 2.7 / 3.6 V | 150.1 / 150.7 | 110.0 / 116.5 | 134.1 / 161.8 | met |
| device that sets it at 2.7 V | MP1D_1 (unit) | MP1D_1 (unit) | MC1D_1 (cascode) | |
| core_start, t_settle_us, 10 us ramp, -40 / 27 / 125 C | 9.86 / 8.71 / 4.62 | 11.14 / 8.63 / 10.28 | 8.81 / 7.76 / 5.02 | met |
| core_start, 1 ms ramp | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| tc_ppm, best code, vref_best | 7.82, 32, 0.99950 V | 7.85, 28, 0.99927 V | 7.08, 34, 0.99909 V | met |
| pm_deg (loop) | 83.3 | 80.9 | 83.3 | met |
| trim_step_mid_mv, span lo / hi | 1.216, -44.3 / +43.0 | 1.199, -44.2 / +43.0 | 1.225, -44.3 / +43.1 | met |

The whole IP's start-up at tt (third command; -40, 27 and 125 C): t_start_us 42.25 at each
temperature, V_REF 0.99824 / 0.99951 / 0.99868 V, offset_mv 0.038 / 0.041 / 0.073, code 32,
idd_ua 62.7 / 67.4 / 75.9, logic_in_margin_mv 33.0 / 53.0 / 98.0: startup_time, startup_fast,
idd, vref_typ, vref_corners, cal_code and logic_input_max met; vref_close (pending) 0.462 /
0.625 / 0.850. The same run on main (base_startup): t_start_us 42.25 / 42.25 /
43.25, V_REF 0.99891 / 1.00016 / 0.99935 V, offset_mv 0.038 / 0.041 / 0.073, idd_ua 62.7 / 67.3 /
75.8, logic_in_margin_mv 37.2 / 53.4 / 98.0, vref_close 0.461 / 0.625 / 0.849.

V_REF noise (`signoff sim signoff/girder_vref.toml noise --corner tt,slow_cold,fast_hot
--schematic --samples 0`, rows noise_wideband and noise_lowfreq, both missed and pending before
and after): both bands grow. Not split by device; a unit of twice the W/L at the same current
has more transconductance, and its noise current reaches every copy on VBP.

| Noise, uV rms | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 Hz to 100 kHz, main / attempt 3 | 65.6 / 72.6 | 61.2 / 67.4 | 71.6 / 79.5 |
| 0.1 to 10 Hz, main / attempt 3 | 29.1 / 33.1 | 24.3 / 28.0 | 37.2 / 41.6 |

Other rows on attempt 3 (`signoff sim signoff/girder_vref.toml supply_trip dac amp_ol --corner
tt,slow_cold,fast_hot --schematic --samples 0 -j 1`, run a3b_misc): good_rise 2.515 to 2.549 V
and good_fall 2.384 to 2.436 V over the nine corner and temperature points, dac_lsb 0.504 /
0.513 / 0.507 mV, dac_range_neg 15.88 / 16.16 / 15.97 mV and dac_range_pos 15.86 / 16.15 /
15.95 mV at tt / slow_cold / fast_hot, all met; amp_ol's dc_gain 104.9 / 106.7 / 97.2 dB (no
row). vref_spread at tt, 27 C, 30 samples (`signoff sim signoff/girder_vref.toml spread --corner
tt --schematic -j 2`, run a3b_spread): sigma/mean 0.00471, met (limit 0.00667), against
0.00316 for main on the same seeds and command (base_spread). The same 30 draws are not dealt to
the same devices once instances are added (design notes, A10), so part of the step may be the
draw; but a unit at twice the W/L and the same current also has about 1.4 times the gm/I, so
each PMOS copy's current error grows by about that much for the same V_th draw. The extracted
core read 0.00596 in CI against 0.0045 on the schematic before (A10): if the step is real, the
extracted row could reach the limit. On
a second draw (`--seed 7`, runs a3b_spread_s7 and base_spread_s7) attempt 3 reads 0.00388 and
main 0.00315: the step is real, about a quarter to a half.

Why on a branch: both rows met at every corner with every row above still met, on the schematic. The
cost is noise and spread: both noise rows, missed before, are about 10 to 14 % further from
their targets, and vref_spread at tt rose from 0.00316 to 0.00471 (0.00315 to 0.00388 on a second draw) on
the schematic, still met.
The drawn core's redraw should be weighed against these, with vref_spread on the extracted core
at every corner as its first check.
Not run on it: offset_cal and offset_drift (mismatch samples), vref_spread at slow_cold and
fast_hot, model (model_track, model_vref_27), the sign and latch benches, the sequencing
configuration (1 ms ramp, late VDD, dip, clock stop), and nothing on a drawn core: the drawn core
(layout/vref_core.tcl) is still the old one, so every extracted run, LVS and the headroom bench
on the extracted core fail until it is redrawn.

## What the drawn core needs (layout/vref_core.tcl, not edited)

- mirror half units 2.8u/14u instead of 2u/20u (`mirror`), cascode halves 4u/2u instead of 2u/2u
  (`cascode`), MPB 2.38u/14u and MPU 5.6u/14u (`mpb_w`, `mpu_w`, `mpb_l`); the PMOS column pitch
  (4.5 um) and the rows' heights follow the new sizes;
- MN1's 16 fingers drain to a new net d1 instead of SU, MN2's 4 fingers to m2 instead of VBP;
- MNC1, 16 fingers 40u/2u hv NMOS, drain SU, source d1, and MNC2, 4 fingers 40u/2u, drain VBP,
  source m2, both gates on GC, in the NMOS region, common-centroid like MN1 and MN2, with
  dummies;
- RG, two rppd 0.5u x 115u in series (GC - rg1 - SU), and MC1D's two cascode halves' drains on
  GC instead of SU;
- the nets d1, m2 and GC labelled, as e1, x and nbu are, so that the headroom bench finds MN1,
  MN2, MNC1 and MNC2 on the extraction (it fails on a net the extraction does not keep);
- then DRC, LVS, the matching check (groups for MNC1 and MNC2) and the extracted runs of every
  row again.
