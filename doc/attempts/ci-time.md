# CI time of the whole-IP transients

The aim is `.ci/run` within 30 minutes on 8 cores and within 180 core-minutes of CPU. The
whole-IP start-up runs dominate it: one run of 200 us at tt took 434 s of CPU on the schematic
core and 479 s on the extracted core, and slow_cold at -40 C took 498 s (extracted). A
configuration that meets every row still asks for about 45 of them: 30 mismatch samples for
offset_cal, 10 nominal runs for startup_time, vref_corners, vref_typ and idd, 4 runs for the
review's supply cases and 2 for the sign bench.

Every run below is a scratch `signoff sim` of a copy of benches/startup.sp with one thing changed,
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

## What stays open

With attempt 1, the extracted core and the new benches, run CI-a8d37fb (`.ci/run` on a clean
clone of commit a8d37fb) took 3649 s on 8 cores and 21,572 s of CPU (359 core-minutes). Its last
run was the 1 ms ramp (about 24 CPU-minutes), which started late and ran alone for its last
quarter of an hour. What is left to try: fewer devices
evaluated per iteration (the MOS dominate, and every block is needed as transistors), fewer cycles
of the logic before READY (its settle counts), and a stall-proof start of the npn13G2 units that
would allow a 100 ns step and the default reltol.
