# V_REF as the loop closes (row vref_close)

When CAL falls, the follower's gate moves from its hold at VGR to the amplifier's output. The
amplifier has just run open loop (about 105 dB), so its output sits at a rail, and the follower
is off until the Miller loop slews back (Cc 7.4 pF from a 4 uA tail, about 0.5 V/us). V_REF then
falls to its PTAT part for about 2 us. The least V_REF from CAL's fall on is 0.39 to 0.82 of its
final value over the corners and temperatures (run CI-a8d37fb), against 0.98 or more. Two attempts are
recorded below; neither is kept.

## Attempts

1. **Preset by an auxiliary pair (built, taken out).** For 8 cycles after the last bit, with CAL
   still high, the amplifier's M2 gate went back to INM, Cc was closed and an auxiliary PMOS pair
   compared OUT with VGR on the first stage's nodes, so OUT came to within about 1 mV of the
   closed-loop gate voltage before the gate moved. The dip was gone in the start-up bench, but
   the DC searches then failed at fast_hot in 13 of 30 spread samples on the extracted core
   (design notes, change 13 and failures B8, B9, T9), so the preset was taken out.

2. **Preset in a cell of its own (ctat_preset), idle devices held apart from the first stage (built, taken out).**
   The logic has the output PRE again (8 cycles with CAL, `make rtl-test`: failures 0; `signoff
   sim signoff/girder_vref.toml logic --corner tt`: logic_bench 0, logic_reset 0). The auxiliary
   pair compares OUT with VGR on the first stage's nodes O1 and D1, which ctat_amp brings out,
   while M2's gate stays on INP, so the main pair adds only the calibrated residual and OUT
   settles at VGR, where the follower's gate is held. The pair reaches O1 and D1 only through two
   NMOS switches on PRE. Built in three steps:
   - switched idle ties (drains to VSS on PREB, gates and tail to VDD on PRE) and a second Cc
     switch on PRE, inside ctat_amp: vref_min_after_cal_rel 0.9716 at tt, 27 C (`signoff sim
     signoff/girder_vref.toml startup --corner tt --samples 0 --at temp=27`, extracted core).
     PRE and PREB overlapped at CAL's fall and the ties shorted O1 and D1 to VSS for a few
     nanoseconds (design notes, B10). spread at fast_hot (`-j 1`) failed at gmin 1e-15 on both
     of the first two samples.
   - the preset moved into ctat_preset, netlisted last, so the mismatch draws of every other
     instance stay those of run CI-2fc8351, with always-on ties of about 11 and 30 nA in place
     of the switched ones: samples 1 and 2 of spread at fast_hot gave the CI run's values to the
     digit, but samples 2, 3 and 4 needed retries or failed at every gmin (design notes, T18).
     Scratch copies of those decks with one part taken out at a time pointed at the second Cc
     switch.
   - Cc's one switch SC driven by CCLOSE = NAND(CAL, PREB) from ctat_preset, no second switch
     (kept): spread at fast_hot gave all 30 samples at the first gmin, each equal to its value in
     run CI-2fc8351 (sigma/mean 0.005953, `signoff sim signoff/girder_vref.toml spread --corner
     fast_hot -j 2`); startup at tt, 27 C gave vref_min_after_cal_rel 0.9975, t_start_us 84.25,
     offset_mv 0.041, code 32, idd_ua 60.16 (same startup command, extracted core). At the other
     corners, with the rows' own ramp and dip parameters pinned so that one run is made per
     temperature (`signoff sim signoff/girder_vref.toml startup --corner slow_cold --samples 0
     --at temp=-40,27,125 --at ramp_us=10 --at vdd_delay_us=0 --at dip_at_us=1e6 --at dip_v=2
     --at clk_stop_us=1e6 --at clk_resume_us=2e6 --at tstop_us=200`, and the same at fast_hot):

     | Corner | Temperature | vref_min_after_cal_rel | t_start_us | offset_mv | code | vref |
     |---|---|---|---|---|---|---|
     | tt | 27 C | 0.9975 | 84.25 | 0.041 | 32 | 1.0017 |
     | slow_cold | -40 C | 0.9935 | 87.25 | 0.037 | 32 | 1.0031 |
     | slow_cold | 27 C | 0.9944 | 87.25 | 0.040 | 32 | 1.0055 |
     | slow_cold | 125 C | 0.9973 | 88.25 | 0.068 | 32 | 1.0066 |
     | fast_hot | -40 C | 0.9986 | 83.25 | 0.039 | 32 | 0.9985 |
     | fast_hot | 27 C | 0.9990 | 83.25 | 0.042 | 32 | 0.9991 |
     | fast_hot | 125 C | 1.0000 | 84.25 | 0.081 | 32 | 0.9972 |

     The tt review runs met dip_* and clkstop_* (READY again at 192.3 and 206.3 us), but the run
     with VDD 50 us late stopped at 52.4 us (design notes, B11), and the 1 ms ramp was not run.
   - the gates' idle ties as PMOS switches on PRE instead of 30 nA ties from NBP (kept, B11):
     vref_min_after_cal_rel 0.9957 at tt, 27 C (t_start_us 84.25, offset_mv 0.041, code 32,
     idd_ua 60.24; the pinned command above at tt and 27 C), and the start-up with VDD 50 us late
     ran through: vref 1.0017 V, code 32, READY at 134.25 us (the same with `--at
     vdd_delay_us=50`). slow_cold at -40 C, the least figure before: 0.9921 (t_start_us 87.25,
     offset_mv 0.037, code 32).
     spread at fast_hot on the final netlist: all 30 samples at the first gmin, each equal to its
     value in run CI-2fc8351 (sigma/mean 0.005953; `signoff sim signoff/girder_vref.toml spread
     --corner fast_hot -j 2`). At tt, loop gives pm_deg 83.65 and dac gives dac_lsb_mv 0.502,
     reach -16.05 / +15.55 mV (`signoff sim signoff/girder_vref.toml loop --corner tt --samples
     0`, and dac alike), as in run CI-2fc8351. `make rtl-test` and `make unit` pass.

   Not run after the preset came back, for lack of time: spread at slow_cold and tt, tc, psrr
   and drift at fast_hot, dac and loop at fast_hot, the 1 ms ramp, the flow, and the other
   seven start-up points on the final gate ties. The DC benches see the preset only idle, and
   the fast_hot spread samples were unchanged to the printed digit.
   - The helper's last step replaced the gates' bias-fed ties by PMOS switches on PRE (the
     late-VDD start-up had stopped at 52.4 us with the bias-fed ties): vref_min_after_cal_rel
     0.9957 at tt, 27 C and 0.9921 at slow_cold, -40 C, t_start_us 84.25 and 87.25 us.
   - In run CI-2e389ab (`.ci/run` on a clean clone of 2e389ab, with the preset) the whole IP's
     start-up stopped as the core switched on ("timestep too small" at xcore.x131) at tt, -40 C
     and in 4 of the 10 mismatch samples at slow_cold, and spread sample 13 at slow_cold failed at
     every gmin. The same tt, -40 C run also stopped with the start-up deck of run CI-2fc8351.
     gmin=1e-15 let that run through, and then mismatch sample 9 at tt stopped at 2.46 us
     (design notes, T17). Without the preset the same decks run through. The preset was taken out
     again, and the row stays open.


3. **The output held near VGR during CAL, and Cc parked (built, taken out).** Nothing is preset at
   the end of the search. Instead the amplifier's output never leaves VGR by more than about
   20 mV while CAL is high, and Cc keeps the charge it has in closed loop, so the gate's move
   from VGR to OUT is a step of millivolts. In CAL:
   - M5 and its load leave OUT (switches in their drains, MSD and MSL), and a small OTA on o1 and
     d1 (60 nA tail) drives OUT through RX (230 kOhm) into VGR. OUT - VGR has the sign of the
     latch's decision and is 9 to 18 mV at its ends; VGR itself moves by about 4 mV.
   - Cc sits between VGR (through Rz) and nd, a replica of the closed-loop o1, and M5's gate
     waits on nd. When CAL falls, o1 and OUT take Cc's charge and start within about 15 mV of
     their closed-loop levels.
   - The latch gets 0.5 pF on each input, so the kick-back of its pair lands alike on OUT and
     VGR.
   Five steps failed on the way (design notes, B12 to B17): the latch read one sign under
   kick-back, the load's gates dumped charge on nbp, the CAL stage balanced away from the closed
   loop's null, the parked Cc closed a regenerative loop through d1, and M5's gate took charge
   from o1. The start-up runs of the locked rows (`signoff sim signoff/girder_vref.toml startup
   --corner tt,slow_cold,fast_hot --samples 0 -j 3`, extracted core, scratch) give the least V_REF
   after CAL's fall over its final value of 0.995 to 1.000 at every corner and -40/27/125 C, with
   READY at 40.3 to 45.3 us and code 32 everywhere. Unlike the presets, every added device had a
   defined state in both phases, and the DC searches ran without their bench load on OUT.
   It failed on mismatch (design notes, B18, B19, T20). The latch must read OUT - VGR, which
   the stage held to 9 mV at slow_cold, while the 4u/1u latch pair has about 5 mV of offset
   sigma: two of ten slow_cold samples ended at code 0 and 63. A latch pair large enough (40u/5u,
   1.0 to 1.1 mV sigma) draws its channel charge from the high-impedance OUT and VGR at every
   strobe and sagged VGR, and with it V_REF, to 0.946 of its final value as CAL fell. A swing of
   five latch sigmas with the small pair (RX of 720 kOhm) left the loop's operating points out of
   ngspice's reach at tt, and slow_cold start-up runs stopped as the core switched on in up to 4
   of 11 runs. What would close it: a latch that reads OUT - VGR through a preamplifier or
   source followers of its own (no channel charge drawn from OUT and VGR), sized together with
   the stage's swing; the start-up deck would then need a cure for the npn13G2 stall that does
   not rest on the last digits (gear integration cured the runs tried, at 11 % more CPU).

## Options weighed, not built

- **Make before break.** A separate HOLD output of the logic would keep the gate's hold at VGR
  for a few cycles after CAL falls, with both transmission gates on. The gate then sits between
  OUT and VGR in the ratio of the two paths, and VGR comes from a replica whose output resistance is about 1/gm (an estimate of 37 kOhm at
  its 1 uA, not simulated), so
  with equal gates the gate still falls about halfway towards a rail OUT, and the follower
  (near weak inversion) still turns off. A series resistor large enough to keep the gate near
  VGR during the overlap (a few hundred kOhm) adds a pole near the loop's unity-gain frequency.
- **A resistive load on OUT during CAL.** OUT on a resistor to VGR keeps OUT within I R of VGR
  and the latch still reads the sign. The second stage's 4 uA into VGR's 37 kOhm then moves VGR
  by about 150 mV during CAL, and the gate's hold with it.

Both leave the same need as the first attempt: OUT must be brought near VGR by a gain stage
before the gate moves, with devices that have a defined DC state when they idle, so that the DC
searches keep converging.
