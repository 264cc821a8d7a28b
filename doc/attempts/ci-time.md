# CI time

The aim is `.ci/run` within 30 minutes on 8 cores and within 160 core-minutes of CPU. The
whole-IP start-up runs dominate it: one run of 200 us at tt took 434 s of CPU on the schematic
core and 479 s on the extracted core, and slow_cold at -40 C took 498 s (extracted). A
configuration that meets every row still asks for about 45 of them: 30 mismatch samples for
offset_cal, 10 nominal runs for startup_time, vref_corners, vref_typ and idd, 4 runs for the
review's supply cases and 2 for the sign bench.

Each run of attempts 1 to 3 is a scratch `signoff sim` of a copy of benches/startup.sp with one thing changed,
on the schematic core unless it says so, and compares CPU time (user seconds of the whole
command) and figures with the committed deck. None of these copies is committed.

## Where the time goes

An ngspice `rusage all` of the first 30 us at tt: 3986 time points (713 of them rejected), 13,940
Newton iterations, 4570 equations, 52 s in all, of which 41 s is loading the matrix (device
evaluation) and 5.7 s its factoring. A short benchmark of 200 devices each in a 10 us transient
gave, per device and iteration, 4.5 us for an sg13_hv MOS (PSP 103, compiled model), 2.4 us for an
npn13G2 (VBIC) and 0.7 us for an rppd (R3_CMC). The whole IP has 313 hv and 88 lv MOS, 130 npn13G2
(169 with the drawn core's dummies) and 114 rppd, so the MOS models take most of each iteration.

Time points of the 200 us run at tt (26,567): 50 a microsecond come from the 20 ns step limit,
36 more at each clock edge (the pulse's breakpoints restart the step at a tenth of the last one,
and the clock input buffer switches within a few tens of picoseconds), and about 130 at each SAR
event (strobe, code change). After READY only the clock moves, and 122 points a microsecond
remain.

## Attempts

1. **Shorter runs for the same cases (kept).** A mismatch sample serves offset_cal alone, which
   is read 10 to 15 us after READY, so the deck stops it at 112 us; the bench's load device shows
   the kit's mismatch draw as a nonzero delvto. startup.py gives vref and t_start_us only from a
   run of 200 us or more, so every row of the locked start-up definition keeps its full run. The
   review's dip, stopped-clock and late-supply runs start their events soon after READY and end at
   200 to 230 us instead of 300 to 400 us; the sign bench ends at 105 us. This removes about 45%
   of the CPU of the sampled runs and about 40% of the review's shorter runs.
2. **Cheaper time steps (not kept).** A 100 ns step limit: 315 s against 434 s at tt with the
   same figures to five digits, but 4 of 6 slow_cold samples then stopped with "timestep too
   small" in the npn13G2 units at the core's switch-on (3.7 us), also with gmin 1e-15. The default
   reltol (1e-3): 144 s for the first 120 us at tt against about 275 s, same figures, but 5 of 6
   slow_cold samples stopped at 10 to 12 us, with or without itl4 = 100 and gmin 1e-15. With
   reltol 1e-4 and the 20 ns limit all 6 slow_cold samples ran through the same 40 us (with and
   without gmin 1e-15). reltol 3e-4 saved 19% of the time points of the first 30 us; KLU saved
   about 5% of the time; itl4 = 40 changed nothing.
3. **Cheaper clock edges (not kept).** Edges of 20 ns instead of 2 ns saved about 5% (261 s for
   120 us). A smooth clock without breakpoints (a behavioural source with tanh edges of 2 ns)
   stopped with "timestep too small" at 2.5 us at tt, before the clock had started, where the
   committed deck runs through; gmin 1e-15, gear or rshunt 1e9 each let it run through that
   point. The stall is sensitive to any change in the matrix, so a clock that changes the
   numbers was not taken without many more samples than CI can afford.

4. **Cheaper searches in the DC command benches (kept).** benches/dcsearch.py (spread, tc,
   drift, psrr, noise) and benches/model.py find the offset code with six trial operating points.
   In a copy of each committed deck with `rusage all` after every analysis (tt, scratch), a
   trial took 1118 to 1432 Newton iterations and 2.5 to 3.9 s, about 2.2 ms an iteration, of
   which 1.7 ms was device evaluation. The 100 iterations of the first Newton attempt from
   nothing always failed, and dynamic gmin stepping from 1e-3 down to 1e-15 did the rest. Each
   trial came after an `alterparam` and a `reset`, which parses the deck again (0.58 s). The
   tc bench's two 34-point temperature sweeps took 15 and 16 s, and its check run 21 s. The
   psrr bench solved its operating point twice, once for the figures and once inside the AC
   analysis.

   The trials now set the code's sources with `alter` and no reset. With the deck's own options
   this gives the same operating points as `alterparam` and `reset` to the ten digits printed
   (fast_hot spread sample 1, whose six trials' OUT and VGR and final V_REF of 1.0078606336 V
   after 1212 iterations are all equal). The trials run with `option noopiter itl2=20`, which
   moves their OUT and VGR by less than 1 nV on that sample, where OUT - VGR was 11.8 mV or more.
   The one reset after the search brings back the deck's own options for every figure. Should a search fail with these options, the deck runs again
   at the same gmin without them before the next gmin of GMINS. The model bench's check run
   sets the code, CAL and trim with one reset instead of two. The psrr bench drops its own
   operating point and reads V_REF and V_BE3 from the AC analysis' operating point
   (`.option keepopinfo`). Warm starts did not work (design notes, T13 to T15). Every
   operating point starts from nothing, a DC sweep of the code fell back to gmin stepping at
   nearly every code, and trim steps by `alter` moved the tc sweeps in the ninth digit. The
   figures' own analyses were therefore left as they were.

   The trials' options were chosen on 14 searches (fast_hot spread samples 2 to 7, tt and
   slow_cold samples 1 and 2, drift fast_hot samples 1 and 2, and the tc decks at slow_cold and
   fast_hot), each a scratch run of the search alone with `alter`. Every option set found the
   same 14 codes. Total Newton iterations, with the deck's own options as 1.00:

   | Trial options | Iterations |
   |---|---|
   | none | 1.00 (112,207) |
   | noopiter | 0.94 |
   | noopiter gminfactor=2 / 3 / 5 | 0.87 / 0.84 / 0.90 |
   | noopiter itl2=100 | 0.96 |
   | noopiter itl2=100 gminfactor=2 / 3 | 0.93 / 0.99 |
   | noopiter gminfactor=3 itl2=10 / 15 / 20 / 25 | 2.79 / 0.92 / 0.66 / 0.73 |
   | noopiter itl2=20 (kept) | 0.65 |
   | noopiter itl2=20 gminfactor=2 / 5 | 0.68 / 0.65 |

   CPU before (commit e2e745f) and after, as user seconds of the whole command, with `-j 3` and
   the extracted core. Each row is one command on the same netlists and seeds, and the machine
   was shared with other jobs, so single figures vary by about 10%.

   | Command (`signoff sim signoff/girder_vref.toml ... -j 3`) | Runs | Before (s) | After (s) | A run, before / after (s) |
   |---|---|---|---|---|
   | `spread --corner fast_hot --samples 30` | 30 | 895 | 567 | 29.8 / 18.9 |
   | `spread --corner tt --samples 10` | 10 | 263 | 145 | 26.3 / 14.5 |
   | `spread --corner slow_cold --samples 10` | 10 | 259 | 160 | 25.9 / 16.0 |
   | `drift --corner fast_hot --samples 10` | 10 | 323 | 236 | 32.3 / 23.6 |
   | `tc --corner tt,slow_cold,fast_hot --samples 0` | 3 | 260 | 232 | 86.6 / 77.4 |
   | `psrr --corner tt,slow_cold,fast_hot --samples 0` | 3 | 102 | 52 | 34.1 / 17.3 |
   | `noise --corner tt,slow_cold,fast_hot --samples 0` | 3 | 103 | 65 | 34.4 / 21.7 |
   | `model --corner tt,slow_cold,fast_hot --samples 0` | 3 | 298 | 240 | 99.4 / 79.9 |

   Every figure of these runs is equal before and after, and so are the files the benches
   write. All 30 fast_hot spread samples converged at the first gmin, and no run needed a retry.
   The runs covered 245 figures, including spread at all three corners, drift at fast_hot, and
   tc, psrr, noise and model at all three corners. The 60 files (psrr_ac.dat, tc_*.dat,
   noise_density.dat, noise_parts.txt, the model's sweeps and model_params.json) are equal byte
   for byte, and so is each command's summary. The counts in CI (spread 30 samples and drift 10
   at each of three corners, tc, psrr and noise once a corner, and model twice a corner with the
   planted fault) come to about 75 core-minutes before and 50 after. This estimate uses the
   per-run figures above, with drift's fast_hot figure at every corner.

5. **Tolerances by phase, KLU, and the sequencing cases beside the rest (kept).** Measured on
   copies of run CI-2fc8351's decks (commit affdd58, extracted core), each run alone with up to
   six others on the machine, user seconds of ngspice:

   - ngspice's XSPICE part sets trtol to 1 in any deck with `A` devices ("Reducing trtol to 1 for
     xspice 'A' devices" in every log), so attempt 2's trtol = 40 never reached the run. `set
     xtrtol=7` gives ngspice's own trtol back. From the start it cut the tt run at 27 C from
     305 s to 230 s (32,817 to 22,976 time points) with V_REF, the offset, the code and
     t_start equal, but it also gave OK's rising edge a ringing of 58 mV above VDDD at tt
     (logic_input_max reads the highest logic input), where trtol 1 shows none. So trtol 1
     stays where the logic, the latch and the level shifters switch: until READY rises.
   - `option reltol=1e-3` at a pause changed nothing (32,740 time points): ngspice copies the
     options into the analysis when it starts. Variables that the analysis reads again on
     `resume` do act: xtrtol, and nostepsizelimit, under which a `tran` without its own step
     limit takes a fiftieth of the run instead of the print step.
   - The start-up deck now pauses when READY rises, and goes on with trtol 7 and no 20 ns limit
     (the clock's edges still bound the step); 2 us before a VDD dip it goes back to the tight
     settings until READY is high again. After READY the run needs 52 time points a microsecond
     instead of 122. A mismatch sample takes trtol 7 from the start, as its figure is a mean of
     static nodes after READY. With KLU as well, the tt run at 27 C took 226 s (22,318 time
     points), a slow_cold sample 127 s against 176 s, the dip runs 353 s, the late-VDD run 235 s
     and the 1 ms ramp 1061 s. Every figure that a row reads was equal to the digits printed
     (vref, offset_mv, code, t_ready_us, t_start_us, vref_min_after_cal_rel), idd_ua within
     0.003 uA and ready_vdd_low_us within 0.1 ns. The 40 start-up runs of the main
     configuration and the 2 sign runs took 105 core-minutes with `signoff sim
     signoff/girder_vref.toml startup sign -j 8` (commit 2e389ab's decks without the preset),
     against about 165 in run CI-2fc8351, with every row's figure as before.
   - Not kept: no step limit in the samples from the start (4 of 4 slow_cold samples stopped at
     3.9 to 4.9 us) or from OK's rise on (4 of 5 stopped, at 15 to 72 us), and trtol 7 from the
     start in the 1 ms ramp (828 s against 1061 s, the same figures), which would have needed a
     rule of its own for one run. With the preset cell of vref_close's second attempt in (run
     CI-2e389ab), 4 slow_cold samples and the tt run at -40 C stopped as the core switched on,
     the last also with run CI-2fc8351's deck; the preset was taken out (design notes, T17).
   - KLU in the DC searches (not kept): spread at fast_hot, 30 samples with `-j 2`, 474 s against
     555 s of user time with every code and V_REF equal, drift, tc and model equal to the digits
     printed, and the PSRR bench's AC analysis 54.42 dB against 54.34 dB under Sparse 1.3. In run
     CI-2e389ab, with the preset cell in, spread sample 13 at slow_cold then failed at every gmin
     under KLU and converges under Sparse 1.3, so the DC searches keep Sparse 1.3.
   - The 1 ms ramp, the longest single run, started 22 minutes into the spec check because
     signoff starts the runs in the order of the rows, the locked ones first. The four
     sequencing cases (1 ms ramp, late VDD, dip, VDD cycled with CLK stopped) now form
     signoff/girder_vref_sequencing.toml, which `make signoff` runs beside the main
     configuration with two cores of its own (one on a machine of fewer than four).

6. **A calibration of 29 cycles, shorter sampled runs, a cheaper dac bench (kept).** Estimated
   before the change from run CI-0ca0c82's figures (a nominal run of 226 s, a mismatch sample
   of 127 s, the dac bench about 9 minutes a corner in a scratch run of its sweeps):
   - READY at 41 to 45 us instead of 76 to 80 us shortens the tight phase of every whole-IP run;
     at about 220 time points a microsecond before READY and 52 after, a nominal run loses about
     a quarter of its points: about 9 core-minutes over the 10 nominal runs.
   - A mismatch sample serves offset_cal alone, read 10 to 15 us after READY, and now stops at
     66 us instead of 112 us: about 28 core-minutes over 30 samples.
   - The dac bench reads one closed-loop operating point a code instead of 12,000 points of
     open-loop sweeps: about 25 core-minutes (50 s a corner against about 560 s).
   - The 1 ms ramp takes trtol 7 from the start and ends at 850 us, and the dip and clock-stop
     runs end at 200 us: about 6 core-minutes.
   Together about 68 core-minutes off 204. Added in the same work: the latch's offset bench (90
   runs of about 4 s) and benches that simulate the product's whole analog part instead of
   retyped blocks (core_start, supply_trip, trim, sign), estimated at 25 to 35 core-minutes.

   Measured in run CI-2010440 (`.ci/run` on a clean clone of commit 2010440, 8 cores): 2036 s and
   13,671 s of CPU (227 core-minutes). Wall time of each bench's runs added up (each run on one
   core, with about eight at once; a bound on its CPU time):

   | Bench | Runs | Minutes | A run (s) |
   |---|---|---|---|
   | startup, mismatch samples | 30 | 53.1 | 106 |
   | startup, nominal | 10 | 52.2 | 313 |
   | sequencing (1 ms ramp, late VDD, dip, clock stop) | 4 | 37.9 | 568 |
   | spread | 90 | 37.5 | 25 |
   | core_start | 18 | 13.2 | 44 |
   | drift | 30 | 13.1 | 26 |
   | model | 3 | 9.6 | 193 |
   | supply_trip | 9 | 9.5 | 63 |
   | latch_offset | 90 | 6.3 | 4 |
   | tc | 3 | 6.2 | 124 |
   | sign | 2 | 5.0 | 150 |
   | trim, dac, noise, psrr, flow, loop, rules, logic | 19 | 9.0 | |

   The faults check took 377 s of wall time and the vref_core configuration about 2 minutes.
   The start-up runs cost more than estimated: a nominal run took 313 s of wall time against the
   174 s expected, and a sample 106 s against 70 s. The estimates scaled figures measured with
   one to seven runs on the machine, while here about ten ran at once, and the CPU time of single
   runs in CI was not measured. The budget stays open.

7. **Runs that end once their figures are read, where no locked definition fixes their length
   (partly kept).** Measured on commit d82e035's decks in scratch runs, each `rusage all` or user
   seconds of ngspice:

   - A start-up run at tt, 27 C: 242 s to 200 us (14,851 accepted time points, 76,340 Newton
     iterations, 194 s of it loading the matrix) and 142 s to 100 us (9,491 points). The 5,360
     points after READY cost as much each as those before it, as every clock edge restarts the
     step. In run CI-2010440 V_REF's mean over 95 to 100 us, and over 25 to 30 us after READY,
     equals that over 195 to 200 us within 0.1 uV at every corner and temperature. The start-up
     runs were cut to 80 us, and the late-supply and dip cases to 130 and 185 us, in commit
     16b5e03 (run CI-16b5e03 below). **Taken out again**: the locked start-up rows take V_REF's
     final value over the last 5 us of a run of 200 us or more (design review G2), and the
     sequencing rows read the same figure; a run that ends sooner judges another definition,
     however equal its figures. The post script again gives vref and t_start_us only from runs
     of 200 us or more.
   - Kept: a mismatch sample stops 16 us after READY instead of at 66 us (8 to 10 us sooner at
     tt and fast_hot); it gives offset_mv alone, which no locked definition ties to a run's
     length. Three slow_cold samples gave offset_mv, code and t_ready_us equal to run
     CI-2010440; idd_analog_ua, which no row reads from a sample, now covers the calibration
     alone, since the 20 us window after READY is cut. Estimate: 4 core-minutes.
   - Kept: the sign bench ends at 66 us instead of 105 us (its figures are the code and the
     residual offset 10 to 15 us after READY). Estimate: 1 core-minute.
   - Kept: core_start ends 60 us after its ramp instead of 120 us: over the nine 10 us ramps
     (three corners, three temperatures) the core current's mean over the last 20 us equals that
     of the 120 us run to five digits, and t_settle_us is equal within 0.04 us (17.024 and
     16.984 us at slow_cold, 125 C). Estimate: 3 core-minutes.
   - Not kept: the 1 ms ramp without the 20 ns step limit from the start, and with a 200 ns
     limit, both stopped with "timestep too small" at Q1's unit at 4.19 us (VDDD's ramp, VDD at
     14 mV); with the 20 ns limit until 20 us and none after, it stopped at 784 us, after READY,
     after 12 minutes ("trouble with node vdd"). KLU in a spread sample: 21.8 s against 19.2 s
     with Sparse 1.3. Source stepping alone (`gminsteps=0`) in the search's trials: V_REF came
     out as NaN and the sample ran for 10 minutes. A DC sweep of the code as the search (again,
     as in attempt 4): gmin stepping at nearly every code, 131 s for a sample.

   Measured in run CI-16b5e03 (`.ci/run` on a clean clone of commit 16b5e03, 8 cores, with the
   nominal start-up runs at 80 us): 1799 s and 11,558 s of CPU (192 core-minutes), 35 fewer than
   run CI-2010440, every figure equal to that run's but core_start (16.98 instead of 17.02 us at
   slow_cold, 125 C). Wall time of each bench's runs added up, from each run's command and log
   files:

   | Bench | Runs | Minutes | A run (s) |
   |---|---|---|---|
   | startup, mismatch samples | 30 | 51.6 | 103 |
   | spread | 90 | 41.9 | 28 |
   | sequencing (1 ms ramp 1181 s, dip 360 s, clock stop 333 s, late VDD 249 s) | 4 | 35.4 | 531 |
   | startup, nominal (80 us) | 10 | 24.3 | 146 |
   | drift | 30 | 12.6 | 25 |
   | supply_trip | 9 | 11.4 | 76 |
   | model | 3 | 11.2 | 223 |
   | core_start | 18 | 9.3 | 31 |
   | latch_offset | 90 | 5.7 | 4 |
   | tc | 3 | 5.2 | 105 |
   | sign | 2 | 4.6 | 137 |
   | trim, dac, psrr, noise, loop, flow, rules, logic | 19 | 10.0 | |

   A nominal run fell from 313 s to 146 s; a sample barely moved (106 to 103 s). With the
   nominal runs and the two sequencing cases back at 200 us, the estimate for the kept measures
   is about 210 core-minutes, against 227 in run CI-2010440. The 1 ms ramp, run beside the main
   configuration on cores of its own, is the longest single run at 20 minutes.

## CPU added by the margin work

The margin work (the core at Q1:Q2 = 16:128 with the 1x side at 4 I_U, the cascode bias from a
unit copy, mirror units drawn and simulated as 2u halves, the follower's longer copy) adds
instances to every whole-IP time point. Counted in the netlists that signoff simulated (the
subcircuit definitions of the whole IP, the drawn core as extracted): 35 more npn13G2, 13 more
sg13_hv_pmos, 13 more sg13_hv_nmos and 7 more rppd. Measured before it landed, as the user
seconds of `signoff sim signoff/girder_vref.toml startup --corner tt --samples 0 --at temp=27
-j 1` (one nominal start-up run of 200 us at tt, 27 C, extracted core, both while other runs
shared the 8 cores): 251 s on commit 35b67bf and 304 s on commit 97fe392, 21 % more, three times
the 7 % that the per-device figures above predicted for the npn units alone. Applied to the whole-IP
runs, which are most of CI's CPU, this adds about 35 to 40 core-minutes to attempt 7's estimate of
210. Measured on clean clones of this work's commits, 8 cores:

- Run CI-a1171b3: 3668 s (61 minutes) and 22,389 s of CPU (373 core-minutes), ended SIGNOFF
  FAIL (five start-up samples and one core_start case stopped at the npn units, design notes
  T23). Its spec check took 2671 s and its faults check 930 s. Scratch runs of the stall's
  cases shared the machine for about its last ten minutes.
- Runs CI-4ee2d37 and CI-92818bd were stopped once a start-up sample had stopped (T23).
- Run CI-6fb9fbf: 3588 s (60 minutes) and 23,990 s of CPU (400 core-minutes), exit 0: girder_vref SIGNOFF OPEN with every failing item pending and every planted fault caught, vref_core and girder_vref_sequencing SIGNOFF PASS.

The supply monitor with every npn13G2 diode-connected (design notes, A14) keeps supply_ok's 45
npn13G2 and adds 41 rppd and 3 MOS to it (144 rppd and 24 MOS in all). Measured on clean clones:

- Run CI-3e66f2b took 3856 s for its spec check alone while scratch runs shared the machine,
  and was stopped in its faults check: dip_ready_low was missed and trim and one start-up sample
  had stopped at the npn units (T24).
- Run CI-063c890 was stopped once a start-up sample had stopped (T24).
- Run CI-018c25b: 3408 s (56 minutes) and 21,302 s of CPU (355 core-minutes), exit 0:
  girder_vref SIGNOFF OPEN with every failing item pending and every planted fault caught,
  vref_core and girder_vref_sequencing SIGNOFF PASS. Its spec check took 2542 s, its faults
  check 803 s, and nothing else ran on the machine. No bench became shorter; the 45
  core-minutes less than run CI-6fb9fbf are not explained.
- Run CI-b4af8c5, of a commit that changed documents only: 2380 s (39 minutes) and 14,357 s of
  CPU (239 core-minutes), exit 0, with the same verdicts and figures as run CI-018c25b. Its spec
  check took 1728 s and its faults check 601 s. A scratch `signoff sim` at nice 19, three
  simulations at a time, ran beside it. The same circuit took a third less CPU than in run
  CI-018c25b, on a machine of the same kind (8 cores) after a restart. The cause is not known.

With supply_ok's 3u/6u mirror and RT1 of 26.75 units (design notes, A15), on clean clones:

- Run CI-1c4fd7a was stopped in its faults check: core_start's 1 ms ramp at fast_hot, -40 C had
  stopped at the core's npn units in the spec check (T24).
- Run CI-3a5bf04: 2234 s and 13,571 s of CPU (226 core-minutes), SIGNOFF FAIL on the faults
  check alone (trim under trim_bit5_shunt stopped at 1.9 us, T24). Niced scratch simulations
  ran beside it.
- Run CI-4f4616c: 2100 s (35 minutes) and 12,614 s of CPU (210 core-minutes), exit 0:
  girder_vref SIGNOFF OPEN with every failing item pending and every planted fault caught,
  vref_core and girder_vref_sequencing SIGNOFF PASS. Niced scratch simulations ran beside it.

## What stays open

Run CI-16b5e03 took 1799 s on 8 cores and 11,558 s of CPU (192 core-minutes) with start-up runs
shorter than the locked definition allows; with them back at 200 us, about 210 core-minutes are
expected, over the 160 aimed at (about 105 minutes on a 2-core machine by CPU time). The largest
parts are the 40 locked start-up runs (about 75 core-minutes), the DC searches (spread and
drift, about 55), the sequencing cases (about 38) and the benches of the whole analog part. What
is left to try: a start of the npn13G2 units that survives larger steps (the stalls of A3, T3,
T16, T17, T20 and T21, and attempt 7's slow ramp, recur with any change of the matrix), fewer
devices evaluated per iteration (the 14 up-shifters, 3 down-shifters and 15 kit buffers at the
logic's pins make about 45 % of the MOS), and a search whose trials start from the last
operating point (ngspice starts every operating point from nothing, and a DC sweep of the code
fell back to gmin stepping at nearly every code).
