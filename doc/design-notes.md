# GIRDER-VREF design notes

Changes to the plan of record (architecture, "Blocks") with their reasons, and every design
failure met, as symptom, cause and fix. Figures name the run that made them; all are schematic
unless they say otherwise.

## Blocks as built (first cut)

Block figures below are schematic, from `signoff sim signoff/girder_vref.toml BENCH --samples 0`
at each corner while the blocks were designed (no mismatch unless it says so); the rows' own
figures are in the CI signoff run (README, Results).

- **vref_core.** Q1:Q2 = 12:96 npn13G2 units, the 1x side at 2 I_U (dV_BE = V_T ln 16 = 72 mV),
  NMOS forcing pair of 7200 and 3600 um2, cascoded PMOS mirror of unit pairs (4u/20u on VBP,
  4u/2u on VBPC), R_PTAT 35 kOhm (7 units), cascode bias from a separate low-current branch.
  Q3 = 8 units on one unit copy (V_BE3 0.630 V at tt, 27 C), R_CTAT 83.75 kOhm, R_OUT 80 kOhm.
  I_U 2.11 uA at tt 27 C (1.48 to 3.10 uA over the corners and -40 to 125 C; core_start).
- **startup.** A quarter-unit copy against a 0.3u/200u pull-down makes a detect node held low by
  0.2 pF while VDD ramps; it turns on a 1u/4u injector into SU; two inverters make OK. 0.006 to
  0.24 uA after start-up (core_start).
- **supply_ok.** A bandgap threshold of its own, from two diode branches on the divided VDD
  (RT2 + RT1 = 28.75 units over RB = 20 units, RT2 shorted once GOOD is high). RLA (14 units)
  feeds QA (4 npn13G2 units) and makes TA; RLB (28 units) and RP (10.5 units) feed QB (32 units)
  and make TB. TA and TB meet only where V_BE(QA) - V_BE(QB) = V_T ln 16 stands across RP, which
  puts the trip at about 2.44 (V_BE(QA) + 0.45 V), flat over temperature and free of any copy of
  the core's current (failures A8 and A14). Every npn is diode-connected. A PMOS pair (10u/8u,
  bulk on its I_U/2 tail) with a 3u/6u NMOS mirror over 5 rppd units each compares TA with TB
  (failure A15), and a second stage drives OUT1 to the rails. A second comparator checks that
  the core carries about 2/3 of its nominal current (copies of I_U/4). GOOD rises at 2.536 to
  2.566 V and falls at 2.414 to 2.446 V at tt, slow_cold and fast_hot, -40/27/125 C (supply_trip
  in run CI-4f4616c, extracted core). In a dip of VDD at 1.3 V/us GOOD falls 0.67 to 0.73 us
  after VDD passes 2.3 V at the three corners (scratch, failure A15), and READY 0.73 us at
  tt (dip_ready_low in run CI-4f4616c). It draws 3.25 to 6.36 uA over the supply_trip runs,
  4.60 uA at tt, 27 C, 3.3 V, of which the divider and its branches take about 1.7 uA, over its
  3 uA budget.
- **ptat_trim.** Always-on 2 unit pairs + a 1/16 and a 1/32 unit, and six bits from a PMOS M-2M divider,
  each steered to VREF or VSS by a PMOS pair. LSB 1.42 mV at 27 C (span -45.5/+44.3 mV at tt,
  27 C; trim). In PTAT units the span shrinks cold (-35.5/+34.6 mV at slow_cold, -40 C).
- **ctat_amp.** PMOS pair 100u/1u in weak inversion (gm1 about 44 uS), bulk on its 4 uA tail;
  NMOS mirror 8u/4u; second stage 16u/4u at 4 uA; Cc 7.4 pF cmim with Rz 21 kOhm rppd. DC gain
  105 dB, GBW 1.0 MHz, 11.8 uA at tt (amp_ol). CAL moves the inverting input transistor's gate to
  INP inside the cell and opens Cc. Offset DAC: 1u/32u NMOS units of IFLAT/90 (about 11 nA),
  binary 32..1 units steered to either side of the first stage; code 32 is zero; a half unit
  moves sides in CAL (effective code - 0.5). Step 0.502 / 0.509 / 0.508 mV, reach -15.8 / +15.8 mV
  or more (dac at tt, slow_cold, fast_hot, closed-loop operating points). A CAL output stage that
  held OUT near VGR was built and taken out again (change 16).
- **ctat_follower.** NMOS 48u/1u follower into a self-biased cascode PMOS diode (96u/10u and
  96u/2u, 34 kOhm between their gates), a 1:1 copy to ICTAT, one-twelfth copies to IFLAT (with
  I_U/5 of PTAT) and to the VGR replica (two fingers of the follower on four npn13G2, with a PTAT
  kick of I_U/5). Gate hold: two transmission gates of 2u/0.5u hv devices. 17.5 uA at tt
  (amp_ol). Loop phase margin 83.7 / 81.0 / 83.5 degrees at tt / slow_cold / fast_hot (loop).
- **latch.** StrongARM (hv NMOS pair 4u/1u), an inverter on each output, NOR SR latch; decides
  +-1 mV at 1.3, 1.6 and 2.2 V common mode at every corner in under 2 ns (latch bench, not a CI
  row); 0.26 uA at a strobe every 1 us. Its input offset is 6.9 to 7.6 mV sigma over 30 samples
  a corner (latch_offset at 1.6 V common mode, run CI-2010440): the pair gives about 5 mV, the
  reset PMOS about 3 mV (they are still on as the tail turns on), the cross pairs the rest
  (samples with mismatch on one group at a time). 200 draws at tt on seeds CI does not use
  (`signoff sim signoff/girder_vref.toml latch_offset --corner tt --samples 200 --seed 5000`)
  give 6.21 mV sigma and -19.3 to +14.7 mV. The amplifier's open-loop swing in CAL, a volt or
  more about VGR, covers it many times over.
- **ls_up / ls_down.** ls_up: a thin-oxide inverter on VDDD, hv NMOS pull-downs 2u/0.45u, hv
  cross-coupled PMOS 0.3u/2u, buffered true and complement outputs. ls_down: two hv inverters on
  VDDD, the first weak on purpose (failure C3). Static current under 0.1 nA per pair at 27 C,
  16 nA hot (levels bench).
- **vref_cal.** Two-flop synchronisers on ok and good, cleared by the asynchronous clear itself
  so they fill while the reset synchroniser releases; rst_n and good form one asynchronous clear
  whose release passes a reset synchroniser. cmp has no synchroniser: the logic strobes the
  latch itself, the latch decides within nanoseconds and holds its decision in its SR stage, so
  cmp is read one cycle after the strobe rises, a synchronous path with about 480 ns of slack
  (flow). SETTLE_START = 6, six bits of AMP_SETTLE + 1 = 3 cycles, SETTLE_CLOSE = 3: READY 29
  cycles after the later of RST_N and GOOD (doc/logic.md). The Icarus bench
  tests/rtl/tb_vref_cal.sv checks offsets of both signs, the ends 0 and 63, a GOOD fall
  during and after the search and with the clock stopped, that os is still for AMP_SETTLE cycles
  before each strobe, and every edge against the counts, at three parameter sets: failures 0,
  unknown outputs 0. Through the kit's stock OpenROAD flow (doc/flow.md) it is routed with no
  violation and no negative slack over the slow and fast Liberty corners with the 5 % derate.

## Changes to the plan

1. **vref_analog between the leaves and the top.** The top girder_vref is two hand-written
   levels: spice/vref_analog.spice (every analog block and the level shifters, with the logic's
   VDDD-level side on its ports) and spice/girder_vref.spice (vref_analog plus the logic in
   d_cosim). Reason: the spread, tc and psrr benches perform the SAR's search with operating
   points (benches/dcsearch.py), driving the logic side through 1 kOhm, while every analog block,
   level shifter and switch stays the transistors of the product.
2. **ls_up has a complement output** (ports VDD VDDD VSS A Y YB). The offset DAC, the trim
   branches and the CAL transmission gates steer with both phases; the cross-coupled shifter has
   both for free, where a separate inverter on VDD would add a stage and static skew.
3. **ctat_amp and ctat_follower have VBP and VBPC ports.** The amplifier's tail and second-stage
   load are PTAT copies (weak-inversion pair, F2), and the follower's IFLAT sums a PTAT copy with a
   CTAT copy: both need the core's bias lines, which the plan's port lists left out.
4. **supply_ok refers its threshold to V_BE plus a PTAT drop** (a bandgap-like level), not to a
   multiple of V_BE, so GOOD's trip is flat over temperature (second review, case 1; row
   good_trip in the project's rows). Both come from supply_ok's own diode-connected npn13G2 on
   the divided VDD (failures A8 and A14), not from copies of the core's current.
5. **GOOD low clears READY and the calibration state asynchronously** in vref_cal, so a VDD
   power cycle with CLK stopped cannot leave READY high (second review, case 2; rows clkstop_*).
6. **The half-LSB shift lowers the DAC during CAL** (effective code = code - 0.5): the SAR keeps
   the largest code whose output lies at or below VGR, so the shift must be downwards for the
   kept code to be the nearest one.
7. **The 1x side of the core runs at twice the current (p = 2), Q1:Q2 = 12:96 units**, so
   dV_BE = V_T ln 16 = 72 mV (Budgets, "V_REF spread": the plan's own alternative). The diode side
   (R_PTAT + Q2) is one whole unit pair at I_U = 2.1 uA, which sets VBP's settling (failure A1).
8. **R_OUT / R_CTAT = 0.955, not 0.83** (R_OUT 80 kOhm, R_CTAT 83.75 kOhm, one rppd unit of
   5.0 kOhm): V_BE3 of 8 units at about 0.25 uA falls only 1.46 mV/K, so less PTAT is needed.
   The PTAT part at mid code is about 0.38 V. The first cut had 0.970 (R_CTAT 16.5 units) and
   2.0625 I_U always on, which put the flattest code at 36 to 43 and V_REF there at 1.015 to
   1.018 V (failure A7).
9. **The amplifier's tail and second-stage load mirror a local low-overdrive PMOS diode** (1 uA,
   W/L 2), not the core's unit: a unit has about 0.9 V of overdrive, and V_BE3 + V_SG of the
   input pair would not fit under a cascoded unit at ss, 2.7 V, -40 C (failure B1). The unit
   still sets the current, so the tail stays PTAT and the weak-inversion gm1 flat.
10. **The VGR replica gets a PTAT kick (I_U/5)** besides its copy of the follower's current:
   fed only from the follower, "follower off, replica off, VGR low" is a second consistent state
   while the gate is held at VGR in CAL (failure B4).
11. **supply_ok also checks the core's current**: below about 2.3 V the core is starved and any
   V_BE-derived threshold sags with VDD, so GOOD needs a second condition, that the core carries
   about 2/3 of its nominal current (failure A4). Its copies are I_U/4 since failure A8.
12. **The trim bits come from a PMOS M-2M divider** (1u/10u elements on VBP) rather than scaled
   mirrors: an LSB of I_U/128 from a mirror would need a device 128 times weaker than a unit.

13. **A preset step before the loop closes (built twice, taken out twice: failures T9 and
   T17).** The second build put it in a cell of its own, ctat_preset, netlisted last, with the
   idle devices held apart from the first stage (doc/attempts/vref-close.md, attempt 2). The
   logic had one more output, PRE, shifted up
   like CAL. For 8 cycles after the last bit (CAL still high) the amplifier's M2 gate goes back
   to INM, Cc is closed, and an auxiliary PMOS pair (40u/1u, 4 uA tail switched on only then)
   compares OUT with VGR on the first stage's nodes, while the follower's gate stays held at
   VGR. The auxiliary pair has about the main pair's gm, so it moves OUT off VGR by about the
   replica's error, and when CAL falls the gate lands within about 1 mV of its closed-loop value
   (DC check at slow_cold and fast_hot, scratch). READY comes 8 cycles later (about 72 cycles
   after RST_N). Failure B8.
14. **The offset drift bench simulates the whole analog part** (vref_analog, as the spread, tc
   and psrr benches do; benches/dcsearch.py, mode drift). A deck of the CTAT loop alone, with the
   level shifters' outputs driven as rails, solved its operating points in a third of the time,
   but rails would then stand in for an analog block of the IP.
15. **The model bench compares at the model's own best trim code** (benches/model.py). The tc
   bench's two sweeps of the whole analog part at codes 16 and 48 are left out; the model finds
   its best code itself, and the transistors are swept once at that code after the SAR search,
   so both curves are taken at the same trim and offset codes. Its block decks are DC sweeps and
   single-frequency AC analyses (no transients): about 70 s of CPU a corner (doc/model.md).
16. **An output stage for the calibration, with Cc parked (built, taken out).** The third
   attempt at closing the loop without a step (doc/attempts/vref-close.md): the amplifier's
   output stayed within 9 to 18 mV of VGR during CAL, and Cc kept the closed loop's charge, so
   V_REF's least value after CAL was 0.995 to 1.000 of its final value in the nominal start-up
   runs. It added 17 devices to ctat_amp and two capacitors to the latch. Mismatch samples then
   needed a latch whose offset is a fifth of that swing, and the pairs that give it draw their
   channel charge from OUT and VGR at every strobe (failures B18, B19), so the cell went back to
   the built design and the row vref_close stays open.
17. **A calibration of 29 cycles.** READY comes 29 cycles after the later of RST_N and GOOD
   instead of about 64, so start-up takes about 41 to 46 us instead of 76 to 80 us. Each count
   rests on a measured settling ("Settling behind the logic's counts" below).

18. **The 1x side at four times the current, Q1:Q2 = 16:128 units (replaces change 7).** The
   spread's largest term was dV_BE's share of the Is draws: the kit draws a 10 % emitter-area
   error for each npn13G2 instance whatever its Nx, so a unit's V_BE moves 2.6 mV (sigma) and
   dV_BE moved 2.6 mV x sqrt(1/12 + 1/96) = 0.80 mV of 71.7 mV, 4.5 mV on V_REF. With p = 4 and
   16:128 units dV_BE = V_T ln 32 = 89.6 mV and its sigma 0.69 mV, 3.1 mV on V_REF. R_PTAT
   becomes 8.75 units (43.75 kOhm) so that I_U stays 2.1 uA, MN1 16 fingers (4 I_U at MN2's
   density). The supply current rises by 2 I_U (about 4 uA), and the extracted core gains 35
   npn13G2 and 14 MOS instances (about 7 % more CPU in every whole-IP time point, estimated from
   the per-device figures of doc/attempts/ci-time.md).
19. **The follower's copy MT1/MT2 at L 20u, RB 50 kOhm.** Doubling L halves the copy's current
   sigma (sigma V_t down by sqrt 2, the overdrive up by sqrt 2): about 0.5 mV on V_REF instead of
   1 mV. RB from 34 to 50 kOhm gives the self-biased cascodes' MT1 to MT4 more V_SD (H3).
20. **VBPC from a unit copy (replaces the sink MNS over QS).** A unit copy MPU (4u/20u on VBP)
   feeds an NMOS mirror (MNU, MNK, 10u/2u) that draws I_U from the bias diode MPB (1.8u/20u, a
   unit's length). MPB's overdrive is then about 1.5 times a unit's at every corner, so VBPC
   follows the units' own V_SG: the units keep 139 mV over V_DSsat at slow_cold 2.7 V (39 mV
   before) and the 1x-side cascodes 114 mV at fast_hot 2.7 V, where MNS had left saturation
   (-74 mV). MPB's width was chosen from three runs of the headroom bench (1.6, 2.0 and 2.4 um:
   the least margin 40, 104 and 49 mV, set by the fast_hot cascodes, the slow_cold units and
   the slow_cold units; 1.8 um: 114 mV). Since 1.85u (change 21).
21. **The bias column and VBP's load after MN2's cascode came out again (A11).** MPU is a whole
   unit (4u/20u), MPB 1.85u/20u: the headroom bench's least margin is then 128 mV at slow_cold
   and 142 mV at fast_hot, both at VDD 2.7 V (`signoff sim signoff/girder_vref.toml headroom
   --corner C --schematic`), with the 1x-side cascodes and the units close to it. MN1 and MN2 are
   16 and 4 fingers of 30u/30u again (4 I_U and I_U at one density). In the follower, MP1 and MQ1
   (the PTAT kicks on VBP) are single 2u/50u devices instead of five units in series: VBP's load
   falls by about 7.5 unit gates and core_start at slow_cold, 125 C falls from 20.4 to 14.6 us
   (core_start, schematic). RB is 67 kOhm (rppd 1u/260u) so that the follower's self-biased
   cascodes keep their margin at fast_hot (H3).
22. **Mirror units as two 2u/20u halves.** The drawing puts each mirror unit and cascode as two
   2u halves; a 4u device and two 2u halves of the same length do not carry the same current
   (narrow-width effect: the halves carry about 2 % more at the same V_SG). The schematic now
   draws every core unit, cascode and ptat_trim's always-on units as halves (MP1A_1, MP1A_2, ...),
   so the ratios between the core's units and their copies in other blocks stay those of equal
   devices.

## Design failures met (symptom, cause, fix)

### vref_core, startup, supply_ok, ptat_trim

- **A1. Core settled in 24 to 29 us at tt (core_start, limit 20 us).** Cause: VBP carries about
  5 pF of unit gates and the first core's diode side (a half unit at 1 uA, gm about 1.2 uS after
  the loop gain) gave a 4 to 6 us time constant. Fix: the diode side is a whole unit pair at I_U,
  the 1x side two units (p = 2); the trim ladder uses 1u/10u elements and supply_ok quarter copies
  to keep VBP's load light. Now 6 to 11 us at every corner and temperature (core_start).
- **A2. OK rose with VDD to 1.7 V during a 10 us ramp.** Cause: the detect node was pulled up
  through the gate capacitance of the injector and the inverter against a very weak pull-down.
  Fix: 0.2 pF cmim from the detect node to VSS; OK stays under 0.09 V until the core runs.
- **A3. "Timestep too small" at the npn13G2 units as the core switches on** (core_start,
  supply_trip; gear or trap alike). Cause: the kit's VBIC npn with large time steps at a fast
  switch-on. Fix: a maximum step of 20 ns in the decks with a 10 us ramp (also in the whole-IP
  decks), 0.4 us on the slow triangle of supply_trip.
- **A4. GOOD high from VDD 1.0 to 2.05 V at tt.** Cause: below about 2.3 V the core is starved, so
  the threshold falls with VDD and the divided VDD passes it; at 1.0 to 1.2 V the comparators
  read "good" by default. Fix: a second comparator on the core's current, comparators whose
  outputs read "bad" when VDD is too low for their loads, BAD held to VDD by a capacitor and sunk
  by a PTAT current that is zero while the core is off.
- **A5. GOOD's trip moved 0.23 V between slow_cold and fast_hot.** Cause: R_REF of 566 kOhm gave
  a threshold of +0.84 mV/K (this npn's V_BE falls only 1.3 mV/K at 1 uA). Fix: R_REF 360 kOhm,
  divider re-ratioed: rising 2.50 to 2.55 V, falling 2.40 to 2.43 V at every corner and
  temperature (supply_trip).
- **A6. V_REF 1.019 V with +0.12 mV/K at tt** (against an ideal 1:1 CTAT copy, R_OUT/R_CTAT =
  16/17). Cause: V_BE3 falls 1.46 mV/K, less than planned. Fix: R_CTAT 16.5 units and 2.0625 I_U
  always on (since changed again, A7).
- **A7. The flattest trim code was 36 to 43, where V_REF is 1.015 to 1.018 V** (tc in CI run
  CI-146ee78), while TRIM 32 gave 1.005 V: the trim range was spent on a systematic error. Cause:
  at the zero-TC balance V_REF is R_OUT / R_CTAT times about 1.047 V (V_BE3 plus the PTAT share
  that cancels its slope), and 0.970 x 1.047 = 1.016 V. Fix: R_OUT / R_CTAT = 0.955 (R_CTAT 16
  units, then two and then four in parallel) and 4 LSB more always on (a 1/32-unit branch): the
  tc bench at tt then gave best code 32 and V_REF 1.0017 V there (`signoff sim
  signoff/girder_vref.toml tc --corner tt --samples 0`, schematic).
- **A8. GOOD rose at VDD 2.18 V at ss_hot and at 2.09 V at fs_hot** (make crossings; rows
  good_rise 2.4 to 2.7 V and good_fall 2.2 to 2.6 V), and was already high below 2.2 V on the way
  up. Cause: the core's diode side runs out of headroom at low VDD with slow PMOS, hot. A unit's
  V_SG is 1.93 V at ss, 125 C (VBP 0.76 V at VDD 2.69 V), so the drain of MN2 (VBP) stands only
  0.27 V above its source at VDD 2.69 V, 0.11 V at 2.43 V and 0.07 V at 2.23 V. MN2 leaves
  saturation, and the core's current (the drop over R_PTAT) falls to 86 % of its 2.69 V value at
  2.43 V and to 68 % at 2.23 V. The threshold VTH = V_BE + I_U/2 x R_REF, a copy of that current,
  fell with it (1.05 V at 2.69 V, 0.89 V at 2.23 V), so the divided VDD passed it early. The
  current check allows down to 2/3 of the nominal current, which the core still carried at
  2.16 V. (Scratch copy of the crossings run's deck at ss_hot, with wrdata of the inner nodes.)
  Fix: the main comparator is a Brokaw bandgap comparator of its own, whose trip rests on
  V_BE(QA) and V_T ln 8 x R2/R1 and on no current copy. QA and QB average 4 and 32 units: the
  draws of V_BE reach the threshold times 2 R2/R1 = 8.25, and a first cut with 1 and 8 units
  would have had about twice the spread. Collector cascodes gated from the divider at 0.76 VDD
  hold the npn's V_CE at 0.98 V or less (fast_hot, 3.6 V, -40 C, scratch; the kit's vce_max is
  1.6 V). A 0.2 pF cmim on DIV smooths the hysteresis step. The check's copies are now I_U/4
  (R_REF 14 units, check branch 17 units), which pays for the new comparator. GOOD now rises at
  2.51 to 2.55 V and falls at 2.38 to 2.44 V at tt, slow_cold and fast_hot (-40/27/125 C) and at
  the seven crossings (doc/crossings.md). With mismatch, good_rise spans 2.497 to 2.607 V at
  ss_hot (10 samples, sigma 31 mV). supply_ok draws 4.2 uA at tt, 27 C against 4.7 uA before.
  The core itself still carries only 86 % of its current at 2.43 V at ss_hot (open items). Its
  collectors were apart from its bases, and it was replaced after failure A14.
- **A9. supply_trip stopped with "timestep too small" as GOOD switched** (the core's npn13G2
  units named, or node vdd), at one to four of its 16 runs (tt, slow_cold, fast_hot at
  -40/27/125 C and the seven crossings). Which runs stopped changed with every option tried:
  gmin=1e-15, cshunt=1e-17, method=gear, alone or together, or a 0.2 us maximum step. The
  cells from before A8 stop too at fs_hot with gmin=1e-15. Cause: the trapezoidal step
  control took steps of 0.2 to 0.4 us into GOOD's switching (the GOOD inverter crosses over
  while BAD moves at 0.6 V/us). The npn units could not converge from the point it had
  accepted. Fix: `.option trtol=1` in benches/supply_trip.sp (a tighter truncation-error
  estimate), with the 0.4 us maximum step kept: all 16 runs go through, in 25 to 40 s each.
- **A10. vref_spread read 0.0060 on CI's 30 draws with the drawn core, 0.0045 with the schematic
  core** (run CI-a8d37fb and a scratch `--schematic` run on the same seeds). Cause: not the
  extraction. ngspice deals the mismatch draws instance by instance, and the extracted core's
  84 more instances (split fingers, dummies) deal all 30 samples anew; on other seeds the same
  netlist read 0.0044, and a 1000-draw run of the core, trim and an ideal follower 0.0050 with
  either core (design review, H1). The true figure was about 0.0050 to 0.0052, and 30 draws
  scatter a sigma by about 13 %. Its terms: dV_BE from the npn13G2 Is draws (4.5 mV on V_REF,
  the kit's 10 % emitter-area draw for each instance whatever its Nx), V_BE3 (0.9 mV), the
  forcing pair (0.8 mV), the follower's copy (about 1 mV) and the PMOS copies. Fix: changes 18
  and 19; a long record on seeds CI does not use (`make spread-long`, doc/spread-long.md).
- **A11. With an NMOS cascode on MN2 the core had no headroom at 2.7 V and 125 C.** MNC2
  (gate at SU + R_G I_U) took V_REF's supply path out of the core (line_reg about 0.1 mV/V,
  doc/supply-paths.md), but the units' V_SG (1.75 V at fast_hot: 2u/20u halves at 2.7 uA run
  at about 0.8 V of V_DSsat) leaves VBP at 0.95 V at VDD 2.7 V, and MN2 (V_DSsat 0.19 V) and a
  cascode over it need 0.58 V above MN2's source with 0.1 V of margin each, against 0.45 V.
  Fix: the cascode taken out again (change 21); line_reg stays pending (doc/attempts/line-reg.md).
- **A12. The drawn core's units did not match the schematic's 4u/20u units.** The layout draws
  each unit as two 2u/20u halves, and the kit's PMOS model gives a narrow device more current per
  width: at V_SG 1.7 V and V_SD 1.0 V (tt, 27 C, one ngspice operating point of sg13_hv_pmos
  alone) two halves carry 2.896 uA and one 4u device 2.837 uA, 2.1 % less. Fix: change 22.
- **A13. The long spread record missed 0.0045 at fast_hot** (0.00452 over 100 draws, extracted
  core; 0.00406 at tt over 200 and 0.00400 at slow_cold over 100; doc/spread-long.md). The terms,
  from a paired experiment on the schematic at fast_hot (the spread bench, 30 draws of seed 3001,
  0.00358 in all), each group's share being the sigma of the change in V_REF when its mismatch is
  switched off (the kit's mm_ok=0 on the group's instances; the other draws stay on the same
  devices, correlation 0.5 to 0.99 with the full run) or its devices drawn at four times the area
  (half the mismatch): Q1 and Q2 3.1 mV (the model's 2.9 mV), Q3 1.8 mV (the model's 0.9 mV), the
  core's resistors 1.3 mV, ptat_trim 1.1 mV, the amplifier and its calibration 0.8 mV, the
  follower 0.6 mV, the core's PMOS units and cascodes about 1.4 mV, the forcing pair about
  0.4 mV. ptat_trim, the amplifier, the follower and the two area runs are from 16 to 19 draws
  (stopped to free the machine); with mm_ok=0 on every core MOS at once the draws of the other
  devices moved (correlation -0.4), so that run is not used. Cause: dV_BE of Q1:Q2 is still the
  largest term, and Q3 and the copies add more than the model's terms. Not mended here: a larger
  dV_BE (p = 8: ln 64 against ln 32, 17 % less of the largest term) or Q1:Q2 of 24:192 (18 %
  less), each with the core redrawn and the CPU it adds to every whole-IP time point.
- **A14. 36 npn13G2 of supply_ok had the collector apart from the base** (row npn_diode read 36),
  though every npn must be diode-connected to keep V_CE well under the kit's 1.6 V. The Brokaw
  comparator of failure A8 had QA and QB with their bases on DIV and their collectors through the
  NMOS cascodes MCA and MCB to a PMOS mirror, so V_CE stood up to 0.98 V (failure A8, scratch),
  under the kit's limit but far above a diode's V_BE. Cause: the comparator came in to fix A8,
  and nothing checked how an npn is connected. Fix: the row npn_diode (benches/npn_diode.py
  counts, in the netlist that signoff simulates, every npn13G2 whose collector is not on its
  base) and supply_ok's threshold from two diode branches with a MOS comparator (Blocks as
  built). The branches alone, at equal currents (RLA = RLB), would give V_T ln 8 and about
  32 mV of trip for each mV of comparator offset (scratch DC sweeps of the branches); half the
  current into QB gives V_T ln 16 and 22 mV/mV, 18 mV for each mV of a V_BE draw of QA. The
  first comparator (a 20u/10u pair on I_U/4 with an 8u/20u mirror) let GOOD fall 1.42 us after
  VDD passed 2.3 V in a dip at 1.3 V/us (row dip_ready_low, 1 us at most, in the clean-clone run
  of commit 3e66f2b): the pair's gates made TB lag TA, and the mirror's 0.8 pF slewed on
  0.25 uA. The pair of 10u/8u on I_U/2 with a degenerated 2u/4u mirror takes 0.64 / 0.66 /
  0.53 us at tt / slow_cold / fast_hot (a scratch copy of supply_trip with the dip). A 20u/4u
  pair was as fast but moved the trip up by 0.1 V at 125 C through its output conductance.

- **A15. GOOD never rose on a 2.7 V supply in 5 of 220 draws at ff_hot_low** (seeds 7000 and
  8000 of the crossings configuration, outside CI) with the comparator of A14. Over 30 draws at
  ss_hot, ff_hot_low and ss_cold the rising trip's sigma was 40 to 49 mV, against 31 mV over 10
  draws for the Brokaw comparator. Cause: a 1 mV source in series (scratch copies at ff_hot_low
  and ss_cold) moves good_rise by 22 mV at the pair's gate, 9 mV at the mirror's, 18 mV at QA's
  emitter and 16 mV at QB's. With the kit's draws (0.50 mV a pair device, 2.5 mV a 2u/4u mirror
  device, 2.6 mV an npn unit at 27 C) the mirror gave about 31 mV, QA 23 mV, the pair 16 mV and
  QB 7 mV, and the trips sat about 20 mV above the middle of their ranges. Fix: the mirror at
  3u/6u (1.65 mV a device, 8.3 mV of trip per mV) and RT1 at 26.75 units. A 4u/8u mirror let
  GOOD fall 0.81 us into a dip, and 10 units of degeneration kept GOOD from rising at 125 C
  (doc/attempts/good-trip.md). Over 55 draws at each of ff_hot_low and ss_hot (seed 7000,
  outside CI) GOOD then rose at 2.447 to 2.690 V and 2.412 to 2.664 V, with sigma 44 and 46 mV.
  Every draw rose within good_rise's range, but three sigma reach 2.694 V at ff_hot_low and
  2.395 V at ss_hot, so the aim stays pending (good_trip_margin).

### ctat_amp, ctat_follower

- **B1. Tail and second-stage load out of headroom** (first sketch, a hand check against a
  unit's V_SG of 1.5 V at 2 uA): a cascoded unit tail leaves about 1.5 V of compliance at ss,
  2.7 V, -40 C, where the tail sits at V_BE3 + V_SG = 1.75 V. Fix: change 9; the tail sits at
  1.45 V at slow_cold with VDD 2.7 V.
- **B2. Input pair with its bulk at VDD: V_SG 1.17 V at tt** (body effect), no room at
  slow_cold. Fix: the bulk on the tail (own well): V_SG 0.56 V at tt.
- **B3. DAC step rising 7% from -40 to 125 C** with IFLAT = I_CTAT/12 + I_U/4. Cause: gm1 falls
  about 4% at 125 C (the pair leaves weak inversion a little) while IFLAT rose 2%. Fix: PTAT share
  of IFLAT cut to I_U/5, the IFLAT diode set to 90 units: 0.508 / 0.508 / 0.518 mV at -40 / 27 /
  125 C at tt.
- **B4. Operating point did not converge** (gmin and source stepping, then "timestep too small")
  for the loop with the real core. Causes: (a) a real second solution, change 10; (b) nodes
  without a DC path (the latch's dynamic nodes, the off sides of transmission gates). Fix: the
  PTAT kick, and `.option rshunt=1e12` in the DC and AC decks (1 TOhm from every node: 1 pA at
  1 V, against the DAC's 11 nA unit and the devices' own leakage). benches/dcsearch.py hung for
  minutes on the same operating point before it had the option.
- **B5. Offset-DAC step at the major carry (31 to 32) of 0.37 to 1.44 LSB in 10 samples** with
  2u/8u weak-inversion units. Cause: current matching in weak inversion is sigma_Vt / (n V_T),
  and the MSB transition sums every bit's error. Fix: 1u/32u units (moderate inversion):
  0.72 to 1.18 LSB in 10 samples at tt. Cost: about 8 pF on IFLAT.
- **B6. The half-LSB shift read -1.6 LSB** when measured with OUT on a finite load: the second
  stage is far from linear over the code steps. Fix in the dac bench: match OUT between CAL = 1
  and CAL = 0 and read the input difference that does it.
- **B7. (bench only)** With an ideal PTAT current standing in for I_U, the DAC step moved +-6%
  with the resistor corner; with the real core I_U = dV_BE / R_PTAT scales as 1/R as gm1's tail
  does, and the step is flat over the corners.

- **B8. V_REF fell to 0.56 V for about 2 us when CAL fell** (startup at tt, 27 C: 0.562 V at
  66.9 us, `signoff sim signoff/girder_vref.toml startup --corner tt --samples 0 --at temp=27`,
  schematic). Cause: at the end of the search the open-loop amplifier's OUT sits at a rail
  (0.05 V at tt). Handing the follower's gate back to OUT pulled the gate down, so I_CTAT
  stopped until OUT slewed back through Cc. Waiting does not help, since OUT stays saturated
  until the loop is closed. First fix: a preset with the amplifier as a unity-gain buffer of
  VGR (M1's gate switched to VGR, M2's to OUT). The dip shrank to 2.3 % (0.978 V,
  vref_min_after_cal_rel 0.9765 at tt), now from charge sharing: at CAL's fall both input gates
  (about 0.3 pF each) swing 0.8 V back onto VBE3 and RCT and kicked them by 34 and 68 mV. Fix:
  change 13, where the input gates stay near V_BE3 through the preset:
  vref_min_after_cal_rel 0.998 at tt (27 C), 0.994 at slow_cold (-40 C), 1.000 at fast_hot
  (125 C), startup bench, schematic. The rest is the replica's own error (up to 6 mV at
  slow_cold), which the closed loop takes out. The preset was taken out again (failure T9), so
  the dip is back and R3.2 is open.
- **B9. (with the preset amplifier, since taken out) The dac bench's operating point failed** ("timestep too small" at xcore.xq1_1, tt) once
  the auxiliary pair was in with its tail switched off and its gates on VGR and OUT. Cause: the
  idle pair's tail and well floated. Fix: with PRE low, PMOS switches put the pair's gates, tail
  and well at VDD (the pair is then off with no floating node); transmission gates connect the
  gates to VGR and OUT in PRE, alike on both, so the latch's inputs stay loaded alike (C4).

- **B10. V_REF still dipped 2.8 % when CAL fell with the preset back in** (vref_min_after_cal_rel
  0.9716 at tt, 27 C, `signoff sim signoff/girder_vref.toml startup --corner tt --samples 0 --at
  temp=27`). The preset's idle ties were switches, NMOS from its drains to VSS on PREB and PMOS
  from its gates to VDD on PRE. Cause (a scratch copy of that run's deck with the inner nodes
  saved): PREB rose before PRE fell, so for a few nanoseconds the switches to O1 and D1 and the
  ties to VSS were on together. O1 and D1 fell from 0.72 and 0.78 V to 0.09 V, RCT followed to
  0.34 V, and V_REF fell to 0.973 V 0.14 us after CAL. Fix: no switched tie on the drains. They
  are held by always-on DAC units of about 11 nA (gate on IFLAT), and the tail needs no switch.
  Then 0.9975 at tt, 27 C (same command), with the gates on 30 nA PMOS fed from NBP (B11).
- **B11. The start-up with VDD 50 us late stopped at 52.4 us** ("timestep too small ...
  xcore.x131", row late_vdd_*, `signoff sim signoff/girder_vref.toml startup --corner tt
  --samples 0 --at temp=27 -j 2`), with the auxiliary pair's gates tied to VDD by 30 nA PMOS fed
  from NBP. Cause: while VDD ramps and the core is off, NBP sits at VDD, so those ties, the tail
  and the drains' DAC units are all off and the pair's nodes float. Scratch copies of the run's
  deck stopped at 56 us: as built it stopped again at 52.4 us, without ctat_preset it ran
  through, and with PMOS switches on PRE from the gates to VDD it ran through, with or without a
  switch on the tail. Fix: the gates' ties are PMOS switches on PRE (SU1, SU2); PRE is low from
  the logic's reset on, so they hold before the core runs.

- **B12. With OUT held within 8 mV of VGR the latch read "below" at every strobe** (code 63,
  `signoff sim signoff/girder_vref.toml startup --corner tt --samples 0 --at temp=27`, scratch
  copy of the deck with the inner nodes saved). Cause: kick-back. Within 0.5 ns of the strobe the
  input pair's falling drains pulled OUT (a high-impedance node in CAL) down by about 150 mV and
  VGR by about 50 mV, a differential error of -90 to -100 mV. Fix: a 0.5 pF cmim on each latch
  input, so both inputs take the same kick; the error is now 3 to 7 mV, under the 9 to 18 mV
  that OUT keeps from VGR.
- **B13. V_REF fell to 0.78 V when CAL fell** with the second stage's load switched off at its
  gates. Cause: the four load gates (0.3 pF) sat at VDD in CAL and shared their charge with nbp
  at CAL's fall, so nbp rose about 0.3 V and the tail and load currents collapsed for about
  0.3 us. Fix: the load is switched at its drain (MSL); nbp never moves.
- **B14. The calibration ended at code 34 (closed-loop offset -1.04 mV) at tt** with M5 itself,
  current-limited, as the CAL output stage. Cause: in CAL the output balanced where M5 carried
  55 nA, o1 about 150 mV below d1, an input offset of about 1.4 LSB against the closed loop's
  balance at o1 = d1. A copy of M3 at 1/32 in series with a limiter still balanced 80 mV high
  (the limiter's own drop). Fix: a small OTA on o1 and d1 with a 60 nA tail, balanced exactly at
  o1 = d1 and bounded to +-60 nA; DC: the threshold lies between codes 32 and 33 at tt,
  slow_cold and fast_hot, -40 and 125 C, with 9 to 15 mV on either side.
- **B15. At slow_cold, 125 C the last bit was read wrong** (code 33): after the code step to 33,
  o1 kept rising for 2 us past d1, away from its DC value. Cause: a loop through the parked Cc.
  A move of VGR (the OTA's current into RX and the replica's 68 kOhm) reached d1 through Cc
  (parked on d1), M4 mirrored it into o1, and the OTA moved VGR further: regeneration with a
  time constant of about 1 us. Fix: Cc parks on nd, a replica node, not on d1.
- **B16. V_REF dipped to 0.980 of its final value at slow_cold, -40 C when CAL fell.** Cause: M5's
  gate waited at 0 V in CAL, and when it was switched back to o1 its 0.25 pF took charge from o1
  and, through Cc, from OUT: OUT fell 170 mV for a few nanoseconds and the gate 48 mV. Fix: M5's
  gate waits on nd, and M5 is kept off OUT by a switch in its drain (MSD).
- **B17. With a narrow replica (1u/16u NMOS at 55 nA) nd sat 40 mV above the closed-loop o1 at
  slow_cold, -40 C**, so o1 jumped up at CAL's fall, M5 took 3.8 times its current and V_REF
  dipped to 0.977. Fix: nd comes from a 1/8 copy of M5 (8u/16u) at 1/8 of its load's current
  (8u/8u PMOS on nbp): 8 to 14 mV below the closed-loop o1 at every corner point (DC, scratch), so
  o1's step at CAL's fall turns M5 down and V_REF up, never down.
- **B18. With the latch's pair at 40u/5u, V_REF was 0.946 of its final value as CAL fell at
  slow_cold, -40 C** (vref_min_after_cal_rel 0.944). Cause: at every strobe the pair's channel
  (200 um2 each) forms and takes about 0.3 pC from its gates, which in CAL hang on OUT (RX) and
  VGR (RXM), both high-impedance; the charge came out of Cc and the replica, and VGR, with the
  follower's held gate, sagged 41 mV for about a microsecond after each strobe, the last one
  ending as CAL fell. A 70u/7u pair also left the loop bench's operating point unsolved at tt.
- **B19. With the latch's 4u/1u pair, two of ten mismatch samples at slow_cold ended at code 0
  and 63.** Cause: that latch's offset has about 7 mV sigma (latch_offset, 30 samples a corner),
  and the swing of the CAL output stage at slow_cold was 9 mV: a sample with 10 mV of latch
  offset read one sign at every strobe. A swing of five sigmas (a 720 kOhm RX) moved the loop's
  operating points at tt out of reach of ngspice (the dac bench's code 63 failed in gmin,
  source and transient stepping), and the start-up runs at slow_cold stopped as the core
  switched on in four of eleven runs (T20). Fix: none kept. ctat_amp and the latch are the
  built design again; the latch's offset row is bounded for the rail-to-rail swing it reads.

### latch, ls_up, ls_down, vref_cal

- **C1. d_cosim clocked the logic twice per edge** (strobes 3 to 7 cycles apart, READY after 41
  cycles instead of 64). Cause: an adc_bridge with two thresholds reads UNKNOWN between them, and
  Verilog counts 0 to X and X to 1 both as a rising edge. Fix: one threshold (VDDD/2 class) in
  spice/vref_cal_dig.spice.
- **C2. The latch decided Q = 0 for +1 mV and -1 mV.** Cause: a NAND SR latch straight on the
  StrongARM's outputs loads them unequally according to the held state: a state-dependent
  offset over 1 mV. Fix: an inverter on each output (equal loads) and a NOR SR latch after them.
- **C3. ls_down's output rose to 1.363 V at tt with VDDD 1.2 V** (F5: at most VDDD + 0.1 V).
  Cause: the fast internal edge coupled through the output stage's gate-drain capacitance
  before its NMOS turned on. Fix: a weaker first stage (0.5u/1u) and a smaller output stage.
- **C4. A block bench of the logic chain ended one code off** with a gain-100 stand-in for the
  amplifier. Cause: the latch's kickback into unequal source capacitances is about 7 mV at the
  latch, 0.07 mV at the amplifier's input at a gain of 100. Fix: the stand-in gain 3000 (under
  the real amplifier's 105 dB); keep the capacitances at OUT and VGR alike.
- **C5. Bench and tool slips.** A latch bench flipped its input on a clock edge (a race); `>`
  inside an ngspice `let` is an output redirect (use gt); Icarus 13 returns 1 from $isunknown on
  any concatenation; Yosys `check -assert` needed the Liberty read with `read_liberty -lib`.

### The whole IP and its benches

- **T1. The DC benches hung, then failed, on their first operating point** (spread at tt): a
  command bench's ngspice runs in the run folder, where signoff's start-up file is not, so the
  kit's compiled MOS models were not loaded. Fix: benches/dcsearch.py writes its own .spiceinit
  (one thread and the kit's OSDI models from $PDK_ROOT), then B4's rshunt.
- **T2. The review's 1 ms ramp started the clock and RST_N at the end of the VDD ramp**, so the
  calibration could never run on a low VDD: the case of F3 was not tested. Fix: VDDD, RST_N and
  CLK come up in 10 us; only VDD ramps slowly (ramp_us) or late (vdd_delay_us).

- **T3. Two of ten mismatch samples of the whole IP stopped at slow_cold** ("timestep too small
  ... trouble with xdut.xana.xcore.xq1_1", at 3.9 us, VDD near 1.3 V, in the first CI-style
  signoff run). Cause: the kit's VBIC npn at near-zero current and -40 C with the core switching
  on; the 20 ns step limit of A3 was not enough for every sample. Fix: `rshunt=1e12` in the
  configuration's [spice] options (every simulation): the failing sample then runs through (a
  12 us check of sample 9 at slow_cold: without the option it stops at 3.9 us; with cshunt
  1e-17 or method=gear it runs too, but two to four times slower).

- **T4. Two of 30 spread samples at slow_cold stopped in their operating point** ("timestep too
  small ... xa.xcore.xq1_1", samples 21 and 29, in the CI run of commit 77f6347), so vref_spread
  had no value there. Cause: the npn13G2 units near zero current during gmin stepping at the
  default gmin of 1e-12. Fix: `gmin=1e-15` in benches/dcsearch.py's decks; both samples and a
  sample each at tt and fast_hot then find the working point (single operating points, scratch).
  Raising the gmin stepping's counts did not help.
- **T5. supply_trip's triangle peaked at a fixed 3.6 V**, so the rows good_rise and good_fall
  were refused (the deck did not use {vdd}) in that run. Fix: the triangle peaks at the corner's
  VDD; at slow_cold GOOD then rises at 2.52 to 2.54 V before the 2.7 V top (signoff sim at
  slow_cold, -40/27/125 C).
- **T6. levels stopped with "timestep too small" at sf_cold** (21.003 us, node vddd_l; make
  crossings), so no delay was measured there. Cause: a bench fault. The latch that loads ls_up's Y
  had both inputs on ls_up's input A, so at each strobe the StrongARM resolved a perfect balance
  (its two sides equal to the last digit until ngspice stopped). In use its inputs are never
  equal. The level shifters were not at fault: the run with gear gave 2.81 ns. Fix: the load
  latch's inputs sit on a divider of VDD, 2 % apart (490k, 20k, 490k). levels runs through at
  sf_cold: tpd_up 2.78 ns, tpd_down 2.73 ns, iq_ls_na 0.094 (`signoff sim
  crossings/girder_vref_crossings.toml levels --corner sf_cold --samples 0`).

### The project's own rule check (layout/check_rules.py)

- **R1. The first wide-metal check found no pair at all**, not even two 0.4 um Metal1 straps
  0.21 um apart (tests/test_check_rules.py). Cause: the wide parts are cut from the metal itself,
  and KLayout's separation check, shielded by default, takes a wide part's edge lying on its own
  metal's edge as an obstacle between the two straps. Fix: the separation is measured
  unshielded. A measurement across a third line is longer than the gaps on either side of it,
  so it can only merge into a marker that is already a violation. The kit's deck
  (libs.tech/klayout/tech/drc/run_drc.py, tables metal1, metaln and topmetal2, deep mode) showed
  the same blindness on the test layouts: it flagged a 0.4 um strap 0.21 um from a 0.2 um line
  (M1.e) and a 10.5 um strap 0.59 um from a 2.5 um line (M2.f), but neither two 0.5 um Metal3
  straps 0.23 um apart (M3.e) nor two 5.5 um TopMetal2 straps 4.9 um apart (TM2.bR). The
  project's check flags all four.
- **R2. LU.b took over ten minutes on the drawn core** (the GDS of the layout branch, three
  tie rings with 1320 corners). Cause: KLayout's Minkowski sum of a whole ring with a 256-sided
  disc took 130 s, and the worst distance is found by bisection on the grown ties. Fix: the
  grown ties are built from each edge swept sideways and a disc on each convex corner, coarse
  discs of 24 sides first and fine ones of 128 inside the bracket they leave: 5.8 s for the
  whole check of that core.

### vref_core layout

**Generated devices lost their contacts.** Symptom: LVS found every resistor head and every MOS
source and drain unconnected, and the GDS of the rppd cell had no Metal1 and a shortened poly
head. Cause: the kit's GDS was read first, and reading it changes Magic's internal grid, after
which the kit's generators draw on the wrong scale. Fix: the device cells are generated before
`gds read`.

**Coordinates in the wrong unit.** Symptom: the extent that the script printed was wrong by orders
of magnitude. Cause: `snap internal` makes plain numbers internal units. Fix: every coordinate is
written with an um suffix.

**Contacts on the npn rings.** Symptom: DRC found Cnt.c (Activ enclosure of Cont), npnG2.e
(Cont 0.27 um from TRANS) and pSD.b (pSD space 0.31 um) on the first array. Cause: contacts were
painted over the npn cell's 0.5 um ring. Magic places contact cuts on a fixed 0.34 um grid with no
border inside the painted contact area, so cuts landed on the Activ edge and next to TRANS, and
units 7.0 um apart left 0.3 um between their pSD. Fix: the pitch became 6.7 um x 7.11 um, so the
units' pSD abut. Substrate diffusion now fills the whole gap between each two rows of rings, and
its contact area keeps 0.07 um inside the diffusion and 0.3 um off TRANS. Every tie ring draws
its contacts 0.15 um inside a 0.8 um diffusion.

**Tie rows at the array's edge.** Symptom: npnG2.c (pSD enclosure of Activ 0.2 um) and pSD.b at
the array's right and bottom edges. Cause: the tie rows ran past the units' rings, where only
Magic's own 0.03 um of pSD covered them. Fix: tie rows only between rows of units, ending at the
rings' outer edge, where the units' own pSD encloses them by 0.2 um.

**Extraction with the project's netlist named.** Symptom: `signoff extract` failed with "there
is no file build/extracted/vref_core_selft0.spice". Cause: signoff checks the configuration's
own extraction before it extracts. Fix: the path is the [vars] entry own_extraction, which
`make extracted` empties with -D.

**Half units moved dV_BE and I_U.** Symptom: the redrawn core with 2u halves for MP2 and MP3
(and their cascodes) beside 4u units of MP1 gave core_dvbe 3.5266, 3.4817 and 3.5934 (tt,
slow_cold, fast_hot) against 3.5475, 3.5082 and 3.6090 on the schematic, and the bench's 4u copy
of VBP read I_U 2.025 uA against 2.106 uA (tt, 27 C). Cause: in the kit's models two 2u/20u
halves carry 2% more current than one 4u/20u unit at the same gate voltage; a copy of the
schematic with those four devices split into halves gave the extraction's figures to five
digits. Fix: every mirror and cascode unit is a half unit, so the core's own ratios are the
schematic's again (core_dvbe equal to five digits). Not mended: the 4u/20u copies of VBP outside
the core now carry 2.0% less than on the schematic (I_U 2.063 uA against 2.106 uA at tt, 27 C).
Mirror units drawn as 2u pairs in the schematic too, or copies built from 2u pairs, would make
schematic and extraction agree. Now that the schematic has the halves too, the bench's copy
reads I_U 2.0631 uA at tt on both.

**The matching check could not tell the npn groups apart.** Symptom: the first run of
layout/match_check.py stopped with "units at 235.50, 3.56 could be an unmatched device or Q1 or
Q2". Cause: e1, e2, es and x carried no label, so VSS was the only named net of every npn unit.
Fix: the layout labels e1, x, es and e2 on their channel tracks.

**The matching check lost the mirror and the cascodes.** Symptom: once the schematic named its
half units MP1A_1, MP1A_2 and so on, layout/match_check.py printed no figure for the mirror and
cascode groups and still exited 0, so their four rows would have found no figure. Cause: the
groups' name patterns (MP1[A-Z]?) did not allow a half's index, so the halves fell outside every
group. Fix: the patterns take an optional _N, with a test on a mirror drawn as halves.

**The bias copy in the drawn core.** MPU lies flat above MPB in the PMOS block's right-hand
column, and MNU and MNK take the slot of the middle NMOS row that MNS had; the npn array's QS
position became a dummy and its es track went. MPU's gate contact strip lies below it, between it
and MPB's upper dummy, so the VDD column that joined the column's left ends would have passed
0.08 um from that strip. The left ends reach a VDD column 0.9 um to the left instead, and MPU's
gate reaches the VBP bus on Metal2 past that column. Every matching figure stayed 0.

**The matching bench was refused in the core's own configuration.** Symptom: `signoff sim
signoff/vref_core.toml matching` gave no value ("the command of bench matching never read
$SIGNOFF_NETLIST"). Cause: signoff takes a command bench in a configuration of kind analog only
when it reads the extracted netlist, and a check of the GDS has none to read. Fix: the bench,
its rows and the fault q1_q2_swap sit in the configuration with the locked rows
(signoff/parts/bench_matching.toml, signoff/girder_vref.toml), beside the rules bench.

**1 ms start-ups stop with the new core.** Symptom: core_start at slow_cold, 27 C, 1 ms ramp
stopped at 232 us ("timestep too small ... xa.xcore.x114", a Q2 unit), with VDD at 0.63 V and the
core still off. The schematic runs that case through but stops at fast_hot, -40 C (xq1_1 at
175 us), which the extraction runs through; the case at tt, -40 C stopped at 234 us with the
drawing that had halves for MP2 and MP3 alone, and runs with the final one. On a copy of the deck
the run went through with all the extracted wiring capacitors taken out, but not with either half
of them taken out, and it went through with method=gear (27 s against 8 s). Cause: the kit's VBIC npn near zero current
(A3, T3, T20); the stall turns on the netlist's last digits. Not mended.

**The planted resistor fault no longer applied.** Symptom: the patch of rctat_dummy_strapped named
lines of the first script. Fix: made again against the new one, with the inner end dummy at the
right strapped into R_CTAT's four units in parallel; LVS catches it as before.

- **T6. The tc bench's sweeps lost their -40 C point.** read_sweep skipped the first line as
  a header, but wrdata writes none without wr_vecnames, so tc_ppm and the best code were taken
  from -35 to 125 C. Fix: a first line is skipped only when it is not numeric. tc_ppm at tt went
  from 7.09 to 7.89 ppm/C on the same check sweep (`signoff sim signoff/girder_vref.toml tc
  --corner tt --samples 0`, schematic).
- **T7. The tc bench stopped at fast_hot in its search** ("timestep too small ... xa.xcore.xq1_1"
  after gmin and source stepping, trial code 33 at 27 C; the same operating point alone fails
  too). Cause: at that code the open-loop amplifier sits near its trip, where 105 dB of gain
  leaves the operating point ill-conditioned; any mismatch sample can put a trial code there.
  noopiter and gmin 1e-14 did not help. Fix: while CAL is high, the DC benches put OUT on
  10 kOhm to a copy of VGR (an instrument, as in the dac bench). OUT - VGR keeps the sign of the
  latch's decision, since it is the sign of the second stage's current at OUT = VGR, and stays
  within about 50 mV (codes 32, 33 and 34 at fast_hot: -51, +36 and +48 mV, all solved). Since
  change 16 the amplifier itself holds OUT within 18 mV of VGR in CAL, so the load and its copy
  of VGR were taken out; 30 spread samples at fast_hot then solved at the first gmin.
- **T19. The dac bench's open-loop sweep stopped at code 0** (the first point, -20 mV, failed in
  gmin, source and transient stepping once ctat_amp had its CAL output stage), and its 12,000
  sweep points took about 9 minutes a corner. Fix: the bench reads the closed loop's input
  offset at each code from one operating point (the loop nulls the code's correction as in use),
  and the CAL threshold from OUT - VGR at the codes about the null: 50 s a corner, the step and
  reach within 0.7 % of the sweep's figures (dac_lsb 0.50213 against 0.50160 mV at tt).
- **T20. Start-up runs at slow_cold stopped as the core switched on** ("timestep too small" at
  xcore.x131, at 3.7 to 4.5 us and at 12.1 us) in 3 of 10, then 2 of 10, then 4 of 11 runs
  (`signoff sim signoff/girder_vref.toml startup --corner slow_cold --samples 10`) with the CAL
  output stage of change 16 in. A copy of a stopped run went through with gear integration, a
  15 ns or 10 ns step limit or gmin 1e-15 (each 6 to 9 s for the first 6 us), and with gear all
  four stopped runs of one set gave their figures (11 % more CPU than trapezoidal on a run that
  passes both ways, the same figures to every digit). The same copy ran through with
  trapezoidal integration when ngspice read its start-up file from the run folder instead of
  SPICE_USERINIT_DIR, as signoff sets it: the stall turns on the last digits. Not fixed: the
  stage was taken out (change 16), and with the built amplifier the runs go through.
- **T21. The trim bench stopped at fast_hot, 27 C** ("timestep too small" at xcore.x131 at
  80.003 us, as the code stepped from 0 to 63; run CI-68bf9d8, which then missed trim_span_lo,
  trim_span_hi and trim_mid_step and could not judge the fault trim_bit5_shunt). Cause: the
  bench now simulates the whole analog part (H7), and the kit's VBIC npn met a large step of
  the code with trapezoidal integration. Fix: gear integration in benches/trim.sp (a copy of the
  stopped run then gave trim_step_mid_mv 1.2566, as with trtol 1); 50 s a run.
- **T23. CI-a1171b3 ended SIGNOFF FAIL: 5 of 30 start-up mismatch samples and one core_start
  run gave no value** ("timestep too small" at the extracted core's npn13G2 x116, a Q2 unit: tt
  sample 9 at 2.4 us, fast_hot sample 8 at 10.7 us, slow_cold samples 1 and 6 at 13.3 us and
  slow_cold sample 4 at 45.4 us, just after READY; core_start at fast_hot, 27 C, 10 us ramp, at
  1.8 us). Cause: the core of 16:128 units meets the stalls of A3, T16 and T20 again. The samples
  ran with trtol 7 from the start (nominal runs take trtol 1 until READY), and core_start with
  trapezoidal integration. Tried on copies of the stopped runs, with SPICE_USERINIT_DIR as
  signoff sets it:
  - a 10 ns step limit until READY: tt 9 and slow_cold 6 went through, and it was committed
    (4ee2d37). In CI-4ee2d37 slow_cold samples 3 and 4 then stopped at 13.3 us, and that run was
    stopped.
  - gear: four of the five went through; slow_cold 6 stopped, also with 10 ns.
  - trtol 1 until READY: every one but slow_cold 4 went through; slow_cold 4 stopped at 45.4 us,
    after READY, once the step limit was dropped.
  - gear with trtol 1: slow_cold 3 stopped.
  - trtol 1 until READY and the 20 ns limit kept to the sample's end (16 us after READY):
    slow_cold 1, 3, 4 and 6, fast_hot 8 and tt 9 all went through, with 160 to 167 s of CPU
    each, and it was committed (92818bd). In CI-92818bd slow_cold sample 9 then stopped at
    4.0 us at the follower's VGR replica npn (xfol.xqr1), and that run was stopped. A second
    run with gear inside the same deck after the stop does not serve: the d_cosim logic does
    not start again (code 0, no READY).
  - the same with gmin 1e-15 (default 1e-12): all seven samples that had stopped under some
    setting went through (tt 9, fast_hot 8, slow_cold 1, 3, 4, 6 and 9), set as a netlist
    option, and slow_cold 3, 4 and 9 again with gmin set in the control section for the samples
    alone.

  The same offset_mv, code and t_ready_us came out wherever two settings both ran (tt 9:
  0.0452 mV, code 34; slow_cold 6: 0.2387 mV, code 36). core_start with gear gave all 18 cases
  (`signoff sim signoff/girder_vref.toml core_start`, 15.54 us the largest), within 0.2 us of the
  trapezoidal runs that passed. Fix: the samples take the last setting above, and core_start
  takes gear. The stall moves with any change of the matrix, so a later change can bring it
  back; the nominal runs keep their settings, under which none has stopped.
- **T24. With supply_ok's new comparator (failure A14) the stalls came back in other runs**,
  each with "timestep too small" at the core's first Q2 unit x116: supply_trip at tt, -40 C (as
  VDD passed 0.54 V); in the clean-clone run of commit 3e66f2b, trim at tt and fast_hot (at the
  code steps of 80 and 60 us) and start-up sample 8 at tt (2.47 us); and, on the comparator of
  commit 063c890, core_start's 1 ms ramp at tt, 27 C and at fast_hot, -40 C (VDD near 0.5 V)
  and, with gear in the samples, start-up sample 4 at slow_cold (3.9 us). Cause: as in T23, a
  change of the matrix moves the stall. Tried on copies of the stopped runs: itl4 100, trtol 7
  and chgtol 1e-12 left trim where it stopped and chgtol 1e-13 stopped it sooner, while gmin
  1e-15 took both through; sample 4 went through with trapezoidal steps at 20 or 10 ns and with
  gear at 10 ns, not with gear and chgtol 1e-12; the 1 ms ramp at fast_hot, -40 C went through
  with trapezoidal steps and gmin 1e-15, with gear, gmin 1e-15 and 0.3 us, or with trtol 2,
  not with gmin 1e-14. A second transient in the same deck after a stop went through too, but
  signoff voids a run whose log holds the stop. Fix: supply_trip and trim take gmin 1e-15, and
  core_start gmin 1e-15 and 0.3 us on the 1 ms ramp; the start-up samples keep T23's settings.
  On commit 063c890's circuit every run of those benches then went through (`signoff sim` of
  startup, trim, core_start and supply_trip at the three corners, girder_vref_sequencing, and
  trim under the planted fault trim_bit5_shunt), and so did every run of CI-018c25b. With the
  3u/6u mirror of failure A15 supply_trip at tt, -40 C stalled again as VDD passed 0.54 V and
  went through with cshunt 1e-17. In run CI-1c4fd7a core_start's 1 ms ramp at fast_hot, -40 C
  stopped as VDD passed 0.5 V, and with cshunt alone the one at slow_cold, 27 C; with cshunt and
  0.2 us all 18 cases went through (`signoff sim` of core_start). In run CI-3a5bf04 trim at tt
  stopped at 1.9 us under the planted fault trim_bit5_shunt and went through with cshunt, as did
  the other five trim runs on copies of that run's decks. supply_trip, trim and core_start now
  take cshunt 1e-17, and core_start 0.2 us on the 1 ms ramp.
- **T8. Operating points of fast_hot mismatch samples stop in the search** ("timestep too
  small ... xcore.xq1_1" at 27 C after gmin, source and transient stepping; 6 of 10 drift
  samples in a first run). The same samples stop in the deck with every block (vref_analog).
  On sample 2 the failing trial is code 30, next to the trip (29 and 32 fall either side). On
  sample 1, gmin 1e-12 alone, a nodeset on VBP and VBPC, an operating point at 27 C by `option
  temp`, a temperature continuation from 125 C and ngspice's transient operating point each
  failed at some trial, and which trial fails moves with small
  changes of the netlist. A keeper of about 50 nA on the auxiliary tail's sources ran sample 1
  through but not samples 2 and 3, and made the tc bench at fast_hot (no mismatch) stop, so it
  was taken out again. Mitigation: the DC benches run a failed deck again at gmin 1e-12, then
  1e-13 (same sample, same draws), and fail only when every gmin fails. Not mended: 5 of 10
  fast_hot samples of the drift bench still fail at every gmin (the other 5 give 0.10 to
  0.32 mV; `signoff sim signoff/girder_vref.toml drift --corner fast_hot --samples 10`, 19.6
  CPU minutes with the retries), so offset_drift stays in signoff/pending. A bench-only load
  of 1 MOhm on o1 made the outputs of the trials well conditioned but sample 2 still stopped
  at code 30, so the trouble is not the gain alone.

- **T9. The DC searches failed at fast_hot with the preset amplifier** (spread, 30 mismatch
  samples: 13 gave no value on the drawn core's extraction, and samples 8 and 11 on the
  schematic core, at every gmin; `signoff sim signoff/girder_vref.toml spread --corner
  fast_hot`, with and without --schematic, scratch). The CI run before the preset had all 90
  spread samples. Cause, as far as found: the idle auxiliary pair hangs on the first stage's
  high-impedance nodes o1 and d1, and its tail sources' drain had no DC path; a switch to VDD on
  that drain (scratch) mended one sample and not the others. Fix: the preset (change 13) is
  taken out again, so vref_spread, tc_box and psrr_1k keep their operating points; R3.2 (the
  dip of V_REF when the loop closes) stays open, with its row vref_close in signoff/pending.

- **T10. A spread sample at slow_cold stopped on the drawn core** (sample 7 of 30, "timestep too
  small ... xa.xcore.x79" at every gmin; `signoff sim signoff/girder_vref.toml spread --corner
  slow_cold`, scratch, before the CI run). x79 is a dummy npn13G2 of the array, all four
  terminals on VSS. Cause: at -40 C a dummy's internal nodes hang on conductances near zero. Fix:
  layout/selft0.py leaves out the npn13G2 whose four terminals are one net (52 dummies). They
  carry no current and hold no charge between nets, and LVS drops them anyway; sample 7 then
  gives code 29 at the first gmin in 29 s.

- **T11. CI-a8d37fb ended SIGNOFF FAIL on the faults check**: the patch of trim_bit5_shunt
  no longer applied ("1 out of 1 hunk FAILED"). Cause: the 1/32-unit branch added to ptat_trim
  (A7) moved the lines of its schematic. Fix: the patch was made again against the new schematic;
  a patched copy misses trim_mid_step (46.1 mV, `signoff sim signoff/girder_vref.toml trim
  --corner tt`).
- **T12. offset_drift ran at tt only in CI-a8d37fb.** Cause: a row with samples and no corners
  runs at the typical corner alone. Fix: the row names tt, slow_cold and fast_hot; their 10
  samples each were run with `signoff sim signoff/girder_vref.toml drift --corner X` on the same
  netlists (0.039 to 0.291 mV and 0.030 to 0.367 mV).

- **T13. A DC sweep of the offset code did not carry one trial's operating point into the
  next** (scratch copy of the spread deck, fast_hot sample 1, with the code from one swept
  source through six behavioural bit sources and `dc` over codes 0 to 63). Symptom: ngspice fell
  back to gmin stepping at nearly every code, 78,062 Newton iterations against 8,369 for the six
  trials of the search. The steps from code 0 to code 4 still fell back with itl2 = 1000,
  while the steps between codes 28 and 33 converged. Cause: every analysis sets the circuit up again,
  so an operating point always starts from nothing and only a sweep carries a solution forward.
  Within a sweep, a code step flips a cross-coupled level shifter (from code 0 to 1, xup_os0 goes
  rail to rail and the DAC's steering node s0 moves 0.49 V), and Newton from the old state does
  not reach the new one. Fix: none. The trials stay separate operating points, changed by
  `alter` without a reset and run with their own Newton options (doc/attempts/ci-time.md,
  attempt 4).
- **T14. ngspice's transient operating point as the trials' method stopped at every trial**
  (`optran 0 0 0 100n 10u 0`, fast_hot sample 1, scratch) with "Transient op failed, timestep
  too small". The cause was not looked into, and the method is not used.
- **T15. Trim steps by `alter` in the tc bench moved its sweeps in the ninth digit.** tc_a.dat
  at tt read 0.98261892551 V at -40 C against 0.98261892656 V with alterparam and reset, while
  the printed figures were equal. Cause: a DC sweep starts its first point's Newton from the
  solution that the analysis before it left behind, and a reset clears it. Fix: the steps
  between the figures' analyses keep alterparam and reset. Only the search's trials, whose sign
  alone is used, change the code in place.

- **T16. Without the 20 ns step limit the npn13G2 units stop at slow_cold in the start-up
  runs**, not only at the core's switch-on: with no limit from the start, 4 of 4 mismatch
  samples stopped at 3.9 to 4.9 us; with no limit from OK's rise on, 4 of 5 stopped at 15 to
  72 us, during the search and at CAL's fall ("timestep too small" at xcore.x131, scratch copies
  of run CI-2fc8351's decks). Cause: the kit's VBIC npn near its operating point under large
  steps while the rest of the circuit switches (A3, A9). Fix: the start-up and sign decks keep
  the 20 ns limit (and trtol 1, except in the mismatch samples) until READY rises and from 2 us
  before a VDD dip until READY is back, and drop it only while nothing but the clock moves
  (doc/attempts/ci-time.md, attempt 5). A pause set with `stop when` prints the message that
  the operating point left behind ("Too many iterations without convergence", then "tran
  simulation interrupted"); the run goes on and its figures are unchanged.

- **T17. With the preset cell in, the whole IP's start-up stopped as the core switched on**
  ("timestep too small" at xcore.x131, run CI-2e389ab): at tt, -40 C (2.92 us) and in 4 of 10
  mismatch samples at slow_cold; the tt, -40 C run stopped with the start-up deck of run
  CI-2fc8351 as well, and spread sample 13 at slow_cold failed at every gmin under KLU. A step
  limit of 15 ns, method=gear or gmin=1e-15 each let the tt, -40 C run through (scratch copies of
  its deck), but with gmin=1e-15 mismatch sample 9 at tt stopped at 2.46 us. Cause not found
  beyond the kit's VBIC npn at the core's switch-on (A3, T3) with the preset's devices on the
  bias nets. Fix: the preset is taken out again (doc/attempts/vref-close.md, attempt 2); the DC
  searches keep Sparse 1.3.

- **T18. The DC searches lost fast_hot samples again with the preset back in.** With the
  auxiliary pair inside ctat_amp, spread at fast_hot failed at gmin 1e-15 on samples 1 and 2
  (`signoff sim signoff/girder_vref.toml spread --corner fast_hot -j 1`, stopped after three
  samples). With the pair in ctat_preset, netlisted last, samples 1 and 2 gave exactly the
  values of run CI-2fc8351 (1.00786 V code 31, 0.997734 V code 33), so the draws were those of
  the CI run, and still sample 2 needed a second try and samples 3 and 4 failed at gmin 1e-15
  and 1e-12 ("timestep too small ... xa.xcore.x131"), at trial codes 28 and 48. Cause, from
  scratch copies of those decks with one part of the preset taken out at a time: a second Cc
  switch (SC2, on PRE, beside ctat_amp's SC) left Cc's free plate between two off switches
  during the search. Without SC2 samples 2, 3 and 4 all converged at the first gmin; without
  the switches to O1 and D1 sample 3 still failed, and without the gates' transmission gates
  sample 2 still failed. Fix: no second switch; SC's gate is CCLOSE = NAND(CAL, PREB). Then all
  30 fast_hot samples gave a value at the first try, each equal to its value in run CI-2fc8351
  to the printed digit (sigma/mean 0.005953; `signoff sim signoff/girder_vref.toml spread
  --corner fast_hot -j 2`, extracted core).

- **T22. Start-up runs cut below the locked definition of their final value.** Commit 16b5e03
  ended the nominal start-up runs at 80 us, and the late-supply and dip cases at 130 and 185 us,
  to save CPU (run CI-16b5e03: green, 192 core-minutes, every figure equal to run CI-2010440's).
  Cause: the locked start-up rows take V_REF's final value over the last 5 us of a run of 200 us
  or more (design review G2); equal figures on a shorter run judge another definition. Fix: the
  runs are back at 200 us and the post script again refuses shorter ones; only the mismatch
  samples (offset_mv alone), the sign bench and core_start end sooner (doc/attempts/ci-time.md,
  attempt 7).

### The Python model and its bench

- **M1. The first composition of the block tables missed the transistors by 0.62 to 1.08 V**
  (a scratch script on the model bench's first sweeps at tt). Cause: the trim output's current
  was read with the wrong sign; the hold sources at 1.0 V take the PMOS copies' current in at
  their positive node. Fix: each current is read with the sign its source gives, and the bench
  stops when a resistor, copy current, trim weight or DAC step comes out not positive; then
  0.12 mV at tt.
- **M2. The core-and-trim deck wrote one file named `trim`** instead of one a code, when its
  sweeps ran in a nutmeg `foreach` with the code in the wrdata file name. Fix: benches/model.py
  writes each sweep's lines out itself.

### The noise bench (benches/dcsearch.py noise)

The bench runs .noise at the operating point after the DC search, so its figures are an
estimate: the clock and the latch are idle there. A lone rppd unit of 5.0 kOhm reads
9.09 nV/sqrt(Hz), sqrt(4 k T R) at 27 C, so the kit's R3_CMC resistors make noise as OSDI
devices. Under `.option klu` ngspice 45 stops with "Noise simulation is not (yet) supported",
so the deck names Sparse. No generator of the 5744 MOS ones is negative at tt, slow_cold or
fast_hot, and the fully-on switches' thermal generators give 1e-25 V or more; the bench fails
on any negative or undefined generator.

- **N1. The first noise run failed at every gmin** ("Error: no such plot named noise2", tt).
  Cause: ngspice numbers its plots across every analysis of the run, and the search's eight
  operating points made the noise plots noise7 and noise8. Fix: the summary is printed from
  the current plot and the densities are reached with `setplot previous`.
- **N2. The noise summary's device totals did not add up.** One R_OUT unit's total read
  1.47 mV while V_REF's whole noise was 143 uV (tt, a scratch run with the summary printed).
  Cause: ngspice 45 prints totals for OSDI devices (PSP 103 MOS, R3_CMC rppd) that are not the
  sum of their generators; a lone rppd unit's total read 12.8 uV where its generators gave
  9.09 uV. The generators themselves add up to onoise_total (143.416 uV both ways). Fix: the
  bench sums the generators by kind and fails when they miss onoise_total by over 1 %.

- **N3. A 101 pF capacitor on VREF pushed startup_time to 100.8 us at slow_cold, -40 C** (a
  scratch copy of the start-up bench's deck; 86.9 us at tt, 27 C, against 77.3 us). It was
  there to filter the wide-band noise with R_OUT (doc/attempts/noise.md, attempt 1). Cause:
  V_REF dips when CAL falls (row vref_close), and with the capacitor it recovers with R_OUT C,
  about 10 us at slow_cold, after READY. Fix: the capacitor is taken out.

- **N4. With the follower's mirror at 48u/20u the tt start-up run at 125 C stopped** ("timestep
  too small" at xcore.x131 at 13.57 us, `signoff sim signoff/girder_vref.toml startup`, the
  same with and without KLU and with the earlier tran line), while the 96u/10u mirror runs
  through with the same deck. The mirror change bought 4 uV of the 72 uV wide band at tt
  (doc/attempts/noise.md, attempt 1). Fix: the follower keeps 96u/10u and 8u/10u.

### vref_cal through the stock OpenROAD flow (flow/)

- **L1. OpenSTA found four inputs without an input delay and three endpoints unconstrained**
  (check_setup on the netlist of `make rtl` with the first flow/constraint.sdc). Cause: the
  asynchronous inputs had a set_max_delay and no clock, so the synchronisers' first flops (D from
  cmp, good and ok) were left out of the timed paths. Fix: each input has an input delay of 0 on
  clk, and set_max_delay of 500 ns with -ignore_clock_latency and set_false_path -hold keep its
  bound and drop its hold check. check_setup is then clean.
- **L2. A flow stopped after one routing iteration ended with exit 0** and 40 violations in
  5_route_drc.rpt (the stock flow's `make route` with DETAILED_ROUTE_END_ITERATION=1, run for
  the tests). Cause: the stock flow's detailed routing step fails on unrouted nets only, not on
  violations left. Fix: flow/flow.py takes the count from the router's metrics, checks it against
  the entries of its report and prints it in route_violations, which the row flow_route holds
  at 0.

- **L3. The flow bench failed on 6 unannotated drivers** (run CI-2e389ab, the logic with the
  preset's PRE output). Cause: clock tree synthesis put in six dummy loads (clkload0 to 5,
  sg13g2_inv_1) whose outputs drive no net, so there are no parasitics to read for them, and
  flow/flow.py failed on any unannotated driver. Fix: flow/corner_sta.tcl lists the outputs on
  no net, and flow.py accepts an unannotated driver only when it is one of them
  (tests/test_flow_reports.py); on the preset's logic the flow then gave setup 499.03 ns, hold
  0.123 ns and no routing violation (`signoff sim signoff/girder_vref.toml flow --corner tt`).

### Settling behind the logic's counts

Scratch copies of the start-up decks of the locked rows, with the amplifier's output, VGR and
V_REF saved (`signoff sim signoff/girder_vref.toml startup --corner tt,slow_cold,fast_hot
--samples 0`, extracted core, the built amplifier), give the counts of rtl/vref_cal.sv:

| Count | Cycles | Measured settling |
|---|---|---|
| SETTLE_START | 6 | The first strobe comes 8 cycles after the later of RST_N and GOOD (25.3 us at slow_cold, -40 C). OUT - VGR then moves 10 mV in the 2 us before it, at a rail (1.58 V under VGR at slow_cold), and the core's V_BE3 is within 0.3 mV of its final value. The first strobe decides the MSB, a 16 mV step. |
| AMP_SETTLE | 2 | After a code step OUT crosses from rail to rail within 0.5 us at slow_cold, -40 C. Near the null the first stage's output moves with a time constant of about 2 us (failure B15), and a residual of a fraction of an LSB must still reach the latch's side of VGR, so two cycles are kept. |
| SETTLE_CLOSE | 3 | Measured on the previous core: V_REF entered its 0.5 % band 1.8 us (tt, 27 C) to 2.9 us (slow_cold, -40 C) after CAL fell. On the present core READY comes before V_REF is within 0.5 % at slow_cold. |

cmp keeps no synchroniser. The latch is strobed by the logic's own registered strobe, decides
within 2 ns and holds its decision in its SR stage until the next strobe, so cmp is a
synchronous input read on the edge after the strobe rises, with about 480 ns of slack in the
flow's timing (flow/constraint.sdc). ok and good come from analog blocks with no relation to the
clock and keep their two flops.

## Open design items (seen, not yet mended)

- **The tc bench's best trim code is one code off at tt and slow_cold.** It assumes V_REF linear
  in the code between its sweeps at 16 and 48, while the M-2M bits are not exactly binary (the
  model's weights at tt: 1.097, 2.187, 4.363, 8.706, 17.375 and 34.677 I_U/128). The model
  bench's check sweep at the model's code is flatter on the transistors: 7.74 ppm/C at code 31
  against 7.90 at 32 (tt), 7.69 at 27 against 7.88 at 28 (slow_cold); fast_hot agrees at 34
  (`signoff sim signoff/girder_vref.toml model --corner X --samples 0`, extracted core). Both
  meet tc_box.

- **The drift bench at fast_hot** lost mismatch samples when an operating point of the search
  next to the trip did not converge at any gmin (failure T8). In run CI-2fc8351 every one of the
  10 samples at each corner gave a value, but the margin is not known.
- **CAL release (R3.2).** At the end of the search the amplifier's OUT is at a rail, and when
  CAL hands the follower's gate back to OUT, V_REF dips (row vref_close, which measures the
  dip's depth), and at slow_cold it is still outside its 0.5 % band when READY rises. The preset
  of change 13 mended it but broke the DC searches at fast_hot (T9); a preset whose idle devices
  leave o1 and d1 alone (switched off at their sources, not only at their gates) is the next try
  (doc/attempts/vref-close.md).
- **supply_ok draws 4.60 uA** at tt, 27 C (3.25 to 6.36 uA over the corners, supply_trip in
  run CI-4f4616c) against its 3 uA budget: the divider with its threshold branches takes about
  1.7 uA at 3.3 V, the
  comparator's tail I_U/2 and three I_U/4 copies on VBP (the two check branches and the check's
  bias) most of the rest.
- **vref_core at ss, 125 C has little headroom at the bottom of the supply range**: a unit's V_SG
  is 1.93 V, and MN2 keeps only 0.27 V of V_DS at VDD 2.69 V. The core's current is 86 % of its
  full value at 2.43 V (failure A8, scratch). supply_ok no longer follows it. At 2.7 V the core
  runs, but with little margin.
- **VBP's load sets the core's settling**: every copy on VBP adds gate capacitance; with 12 more
  unit pairs core_start at slow_cold, -40 C went from 11.2 to 16.7 us (scratch). New blocks
  should take the smallest copy that serves.
- **fast_hot at VDD 2.7 V**: the Q1-side cascode nears its edge; V_REF moves 1.5 mV (scratch).
- **The DAC's positive reach is 31 steps** (15.7 mV at tt), one step under +16 mV by
  construction; the raw offset sigma is 0.73 mV (10 samples, dac at tt), so the reach is over 20
  sigma.
- **ls_up with VDDD absent and VDD present** keeps whatever state it powered up in; the logic
  is in reset then, and the benches bring VDDD first or together.
- **The latch's mismatch** was not run (expected about 5 mV of input offset sigma, divided by the
  amplifier's open-loop gain in CAL).
- **V_REF noise is over both targets** (rows noise_wideband and noise_lowfreq, extracted core,
  `signoff sim signoff/girder_vref.toml noise --corner X --samples 0`): 67.5 / 71.9 / 78.0 uV
  rms from 10 Hz to 100 kHz against 50, and 29.8 / 34.4 / 42.8 uV rms from 0.1 to 10 Hz against
  20, at slow_cold / tt / fast_hot. The core's diode-side mirror device MP2 (4u/20u) sets most
  of both bands, since its current noise reaches every unit copy on VBP directly and through the
  loop. Three attempts are recorded in doc/attempts/noise.md; none is kept (failures N3, N4). A
  capacitor of about 100 pF on VREF with MP2 of four units met the wide band in a scratch run on
  the schematic core, and could stay once V_REF no longer dips when CAL falls (failure N3); the
  low band at fast_hot needs more gate area on VBP than core_start allows.
