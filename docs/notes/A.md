# Notes of helper A (vref_core, startup, supply_ok, ptat_trim)

All figures below are schematic (kind models), from `signoff sim signoff/girder_vref.toml BENCH` runs
in build/signoff/girder_vref.sim.BENCH/ unless marked "scratch" (decks in build/work_A, not committed).

## Status
- vref_core + startup netlist cleanly (`make netlist`) and start at tt, slow_cold and fast_hot, at
  -40/27/125 C, from 10 us and 1000 us ramps (core_start: t_settle_us 6.1 to 11.2 us, limit 20).
- At tt 27 C, 3.3 V: I_U = 2.11 uA (one W=4u L=20u unit at VBP with its W=4u L=2u cascode at VBPC),
  VBP = 1.75 V, VBPC = 1.48 V, SU = 1.46 V, VBE3 = 0.630 V.
- Ports as in the contract: vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF; startup VDD VSS VBP SU OK;
  supply_ok VDD VSS VBP GOOD; ptat_trim VDD VSS VBP VBPC VREF T5..T0 TB5..TB0.
- Inside vref_core: R_CTAT = 82.5 kOhm (RCT to VSS), R_OUT = 80 kOhm (VREF to VSS), all one rppd unit
  (2u x 38.3u, 5.0 kOhm). The ratio R_OUT/R_CTAT = 0.970 assumes the CTAT current reaches VREF 1:1.

## Design choices
- vref_core: Q1:Q2 = 12:96 unit npn13G2, the 1x side at twice the current (p = 2), so
  dV_BE = V_T ln 16 = 72 mV. The diode side (R_PTAT + Q2) is one whole unit pair at I_U: the VBP node
  has several pF of unit gates (about 0.2 pF a unit device), and its only conductance is the diode's
  gm times (1 - loop gain 0.46), so a whole unit (gm about 5 uS) is what keeps VBP's settling near 2 us.
  R_PTAT = 7 units (35 kOhm). Spread: npn draws 2.6 mV * sqrt(1/12 + 1/96) = 0.80 mV of dV_BE, 5.6 mV of
  V_REF per mV: 4.5 mV; forcing pair MN1 7200 um2, MN2 3600 um2 (30u/30u fingers at 0.5 uA): 0.8 mV.
  Scratch Monte Carlo, 30 seeds, tt 27 C, ideal 1:1 CTAT stand-in: V_REF sigma 4.40 mV, mean 1.0043 V.
- Cascode bias: a separate low-current branch, MNS (one NMOS finger on SU, over one npn) into a PMOS diode
  MPB 1u/40u: VBPC = VDD - 1.4 x a unit's Vov; unit mirrors keep Vsd 0.63 V (tt), 0.46 V (slow_cold),
  0.91 V (fast_hot). A resistor (Holman) bias was rejected: its drop sits in the diode-side stack and
  leaves under 0.1 V spare at ss/2.7 V/-40 C.
- Headroom (scratch DC sweep of VDD, ideal CTAT stand-in): V_REF within 0.1% of its 3.3 V value down to
  2.4 V at slow_cold and tt (0.3 V spare at 2.7 V), down to 2.5 V at fast_hot.
- startup: a quarter-unit copy (1u/20u at VBP) against a 0.3u/200u NMOS pull-down (gate VBP) makes DET;
  DET low turns on the injector PMOS (1u/4u) into SU; a 0.2 pF cmim holds DET low while VDD ramps; two
  inverters make OK. Current after settling 0.006 to 0.24 uA.
- supply_ok: VTH = V_BE(1 npn) + I_U/2 * 360 kOhm = 1.047 to 1.067 V over all corners and -40..125 C;
  divider 2.58 MOhm (21/50 of VDD rising, 21/48 with GOOD high). A second comparator checks the core
  current: V_BE(8 npn) + I_U/2 * (360k + 77k) > VTH once I_U/2 * 77k > V_T ln 8, i.e. once the core
  carries about 2/3 of its nominal current (a ratio, flat over temperature). GOOD = NOT BAD, with BAD
  pulled up by either comparator reading low and held to VDD by 0.2 pF.
- ptat_trim: always-on 2 unit pairs + a 1/16 unit (four 1u/20u in series) + the ladder's terminating
  LSB; six bits from a PMOS M-2M divider (1u/10u elements, gates at VBP) fed from VDD, each bit steered
  by a PMOS pair. LSB about I_U/128 (measured 1.42 mV at tt: the 1u/10u elements give 8% more than half a
  unit's current).

## Bench figures (schematic)
- core_start (10 and 1000 us ramps, -40/27/125 C): t_settle_us tt 7.3-9.1 (10 us), slow_cold 8.4-11.2,
  fast_hot 6.1-8.0; 0 for every 1000 us ramp. i_core_ua (I_U) tt 1.63/2.11/2.79 at -40/27/125 C,
  slow_cold 1.48/1.91/2.53, fast_hot 1.82/2.34/3.10. i_startup_ua 0.006-0.24. Crossings (10 us ramp):
  fast_hot at 2.7 V 5.2-9.5 us, slow_cold at 3.6 V 8.1-9.5 us.
- supply_trip: good_rise_v / good_fall_v: tt 2.508/2.402 (-40), 2.513/2.415 (27), 2.527/2.419 (125);
  slow_cold 2.520/2.413, 2.528/2.429, 2.546/2.431; fast_hot 2.500/2.396, 2.503/2.406, 2.515/2.408.
  good_low_max_v 0.04-0.14 V. i_supply_ok_ua 4.7 at tt (VDD 3.5 V).
- trim (codes 32, 0, 63, 31 in one run): tt vptat_mid 0.394 V, trim_lsb_mv 1.42, span -45.5/+44.3 mV,
  MSB step 1.24 mV; slow_cold 0.3025 V, 1.11 mV, -35.5/+34.6; fast_hot 0.531 V, 1.89 mV, -60.3/+58.7.
- Scratch, ideal CTAT stand-in, code 32, -40..125 C: box 6.2 mV (37 ppm/C) tt, 3.2 mV slow_cold,
  8.1 mV fast_hot; V_REF 1.005 V at tt 27 C.
- Current at tt (core_start, mean of the last 20 us): the deck draws 16.6 uA: vref_core 8.9 uA
  (4 I_U + the cascode bias), ptat_trim 5.4 uA, startup 0.09 uA, the bench's unit-pair probe 2.1 uA.

## Design failures met (symptom, cause, fix)
1. core_start t_settle_us 24-29 us at tt (limit 20) in the first core (1x side at 4x, diode side a
   half unit at 1 uA). Cause: VBP carries about 5 pF of unit gates, and the diode's gm (about 1.2 uS after
   the loop gain) gave a 4-6 us time constant. Fix: the diode side is a whole unit pair at I_U and the 1x
   side two units (p = 2, Q1:Q2 = 12:96); the trim ladder uses 1u/10u elements and supply_ok quarter
   copies, to keep VBP's load light. Now 6-11 us.
2. OK followed VDD up to 1.7 V during a 10 us ramp. Cause: DET was pulled up through the gate
   capacitance of the injector and the inverter against a very weak pull-down. Fix: 0.2 pF cmim from DET
   to VSS. OK now stays under 0.09 V until the core runs.
3. "Timestep too small" at the npn13G2 Q1 units (VBIC), in core_start at the core's switch-on and in
   supply_trip as GOOD switched; gear or trap alike. Fix: max step 20 ns on the 10 us ramp, 0.4 us on the
   slow triangle. The whole-IP benches may meet the same.
4. GOOD high from VDD 1.0 to 2.05 V at tt. Cause: below about 2.3 V the core is starved (VBP cannot go
   below V_BE plus MN2's Vds), so VTH falls with VDD and a divided VDD passed it; at 1.0-1.2 V the
   comparators read "good" by default. Fix: the core-current check comparator, comparator outputs that
   read low (bad) when VDD is too low for their loads, BAD held to VDD by a cap and sunk by a PTAT
   current that is zero with the core off.
5. GOOD's trip moved 0.23 V between slow_cold and fast_hot. Cause: R_REF 566k gave VTH +0.84 mV/K (this
   npn's V_BE falls only 1.3 mV/K at 1 uA). Fix: R_REF 360k, divider re-ratioed; trips now 2.50-2.55 V up,
   2.40-2.43 V down at every corner and temperature.
6. V_REF 1.019 V with +0.12 mV/K at tt (ideal CTAT) with R_OUT/R_CTAT = 16/17 and 2.25 I_U always on.
   Cause: V_BE3 of 8 units at 0.25 uA falls 1.46 mV/K, less than planned. Fix: R_CTAT 16.5 units
   (ratio 0.970) and 2.0625 I_U always on: 1.005 V, box 6.2 mV at code 32.

## Open items
- supply_ok draws 4.7 uA (budget 3): the core-current check adds a 1 uA branch and a 0.25 uA tail.
  Halving the reference and check copies (and doubling their resistors) would bring it near 3.7 uA.
- VBP settling grows with the load of the other blocks: with 12 more unit pairs on VBP (scratch),
  core_start at slow_cold -40 C rose from 11.2 to 16.7 us. Blocks should use the smallest copy that
  serves (a 1u/20u quarter unit is a quarter of the capacitance).
- The mid-code V_REF and the R_OUT/R_CTAT ratio are set with an ideal 1:1 CTAT copy; re-trim
  R_CTAT (units of 5 kOhm, halves by pairs in parallel) and the always-on 1/16 branch against the real
  follower once the whole IP runs.
- At fast_hot with VDD 2.7 V the Q1-side cascode nears its edge (SU 1.18 V against VBPC 0.61 V):
  V_REF moves 1.5 mV (scratch). Not yet a row.
- The four schematics are typed out by cells/gen_core_cells.py (a new file beside them): the cells are
  arrays of unit devices.
