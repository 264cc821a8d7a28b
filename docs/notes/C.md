# Notes of block C (latch, ls_up, ls_down, vref_cal logic)

All figures below are schematic, from `signoff sim ... --samples 0` runs (no mismatch) unless
marked scratch; each names its run folder.

## Status

- d_cosim wrapper runs: spice/vref_cal_dig.spice with rtl/vref_cal.sv in Icarus through
  d_cosim, first in the scratch deck build/work_C/cosim1.sp (cmp = code > 21.5 gave code 21,
  READY 63.5 cycles after RST_N release), then in the bench cal_dig (below).
  Build the Icarus image: `iverilog -g2012 -o build/rtl/vref_cal.vvp rtl/vref_cal.sv`
  The deck that uses the wrapper has
  `.include "$ROOT/spice/vref_cal_dig.spice"` and
  `.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]`
  and needs .param vddd (signoff gives it). signoff copies the .vvp into the run folder.
  Kit std cells used: sg13g2_buf_1 (5 input buffers), sg13g2_buf_2 (10 output drivers);
  benches/levels.sp also uses sg13g2_buf_1 as the ls_down load. `signoff sim` already found
  both without a [[cell]] entry ("Schematic of ... sg13g2_buf_1, sg13g2_buf_2").
- d_cosim port order with Icarus: inputs in declaration order, then outputs in declaration
  order, vectors MSB first (checked: the codes come out right).

## Cells and port orders

| cell | ports | contents |
|---|---|---|
| latch | VDD VSS CLK INP INM Q | StrongARM (hv NMOS pair 4u/1u, tail 2u/0.45u, cross pairs 1u/0.45u, 4 reset PMOS), two inverters (sp = NOT on, rp = NOT op), NOR SR latch, Q inverter; 25 hv devices |
| ls_up | VDD VDDD VSS A Y YB | lv inverter on VDDD for ab; hv NMOS pull-downs 2u/0.45u; hv cross PMOS 0.3u/2u; Y and YB buffered by hv inverters (P 2u / N 1u) |
| ls_down | VDDD VSS A Y | two hv inverters on VDDD: MD1 0.5u/1u (weak on purpose), MD2 0.5u/0.45u, output P 1u / N 0.5u |

vref_cal_dig (spice/vref_cal_dig.spice): VDDD VSS CLK RST_N OK GOOD CMP OS5 OS4 OS3 OS2 OS1 OS0
CAL STROBE READY CAL_SAT.

## Results (schematic)

latch (benches/latch.sp; +-1 mV at 1.3, 1.6 and 2.2 V common mode, 1k sources, CLK 1 MHz
through 1k, Q loaded by ls_down):

| run | q_pos | q_neg | t_dec_ns | iavg_latch_ua |
|---|---|---|---|---|
| tt (build/signoff/lat_tt) | 1 | 0 | 1.28 | 0.259 |
| slow_cold (build/signoff/lat_sc) | 1 | 0 | 1.25 | 0.162 |
| fast_hot (build/signoff/girder_vref.sim.latch) | 1 | 0 | 1.52 | 0.332 |
| slow_cold at VDD 3.6 V (build/signoff/lat_sc36) | 1 | 0 | 1.30 | 0.285 |
| fast_hot at VDD 2.7 V (build/signoff/lat_fh27) | 1 | 0 | 1.48 | 0.208 |

iavg_latch_ua is with a strobe every 1 us; in use the strobe comes once in five cycles (6 per
calibration), so the latch averages under 0.07 uA during CAL and nothing after READY.
Idle current (scratch build/work_C/idle.sp, tt): 28 pA with CLK low, 1.6 pA with CLK high.

levels (benches/levels.sp):

| run | y_high_v | y_low_v | tpd_up_ns | tpd_down_ns | vmax_logic_in_v (VDDD) | iq_ls_na |
|---|---|---|---|---|---|---|
| tt (build/signoff/lev_tt) | 3.3 | 4e-9 | 2.66 | 2.31 | 1.253 (1.2) | 0.061 |
| slow_cold (build/signoff/girder_vref.sim.levels) | 2.7 | 0 | 3.07 | 3.69 | 1.161 (1.08) | 0.0023 |
| fast_hot (build/signoff/lev_fh) | 3.6 | 5e-7 | 2.71 | 1.89 | 1.349 (1.32) | 16.2 |
| slow_cold, VDD 3.6 V (build/signoff/lev_sc36) | 3.6 | 1e-10 | 2.71 | 3.72 | 1.160 (1.08) | 0.0023 |
| fast_hot, VDD 2.7 V, VDDD 1.08 V (build/signoff/lev_fh27) | 2.7 | 5e-7 | 3.70 | 2.45 | 1.106 (1.08) | 13.5 |

iq_ls_na is one ls_up plus one ls_down, inputs held high and held low, the larger. At 125 C it is
leakage, mostly the thin-oxide VDDD inverter of ls_up: 20 ls_up instances make about 0.3 uA hot.

cal_dig (benches/cal_dig.sp; logic in d_cosim driving the real ls_up, latch, ls_down chain,
stand-in amplifier of gain 3000 with vos = -5.3 mV, expected code 43):

| run | code | ready_t_us | cal_sat | ready_drop_ns (clock stopped) | code_again | ready_again_t_us |
|---|---|---|---|---|---|---|
| tt (build/signoff/girder_vref.sim.cal_dig) | 43 | 63.50 | 0 | 2.93 | 43 | 63.00 |
| slow_cold (build/signoff/cd_sc) | 43 | 63.50 | 0 | 3.30 | 43 | 63.00 |
| fast_hot (build/signoff/cd_fh) | 43 | 63.50 | 0 | 2.76 | 43 | 63.00 |

One cal_dig run takes about 2 minutes (190 us of d_cosim plus 8 ls_up and a latch).

Logic RTL bench (tests/rtl/tb_vref_cal.sv, Icarus): failures = 0, unknown_outputs = 0, 11
offsets (both signs, rounding edges, code 0, 63 and 62), waits on ok and good, good falling
during the search, after ready, and with the clock stopped, rst_n with the clock stopped.
Mutants tried in scratch (build/work_C/mut, not kept): cmp sign flipped 28 failures; no
asynchronous clear from good 11; decision read one or two cycles early 37; cal_sat only at 0:
1; reset value of os 0: 30; cal_sat without reset: 5 failures and 2 unknown outputs.
The same bench on the synthesised netlist (kit Verilog models, specify blocks stripped in a
scratch copy) also gives 0 and 0.

Logic power: `make rtl` (yosys -s rtl/synth.ys: 121 cells, 32 sg13g2_dfrbpq_1, 2342 um2), then
sta -no_init -exit rtl/power.tcl): logic_ua = 1.48 (typical Liberty 1.2 V 25 C, 1 MHz, cmp
activity 0.2); 98% is the flops' internal power from the clock.

## Design failures met (symptom, cause, fix)

1. d_cosim clocked twice per edge. Symptom: strobes 3 to 7 cycles apart, READY after 41
   cycles instead of 64. Cause: adc_bridge with in_low 0.45 / in_high 0.65 reads UNKNOWN in
   between, and Verilog counts 0->X and X->1 both as posedge. Fix: one threshold
   (in_low = in_high = VDDD/2) in spice/vref_cal_dig.spice.
2. latch always decided Q = 0 for +-1 mV. Cause: a NAND SR latch straight on op/on loads them
   unequally according to the held state (one NMOS in inversion, the other cut off): a
   state-dependent offset over 1 mV (hysteresis). Fix: an inverter on each of op and on (equal
   loads whatever Q is, low switching point) and a NOR SR latch after them.
3. ls_down output rose to 1.363 V at tt with VDDD 1.2 V (limit VDDD + 0.1 V). Cause: Miller
   kick: the fast-rising internal node (2u/0.45u PMOS) coupled through the output stage's
   gate-drain capacitance into Y before the NMOS turned on; the load is only a buf_1 input.
   Fix: MD1 0.5u/1u (slower internal edge), output stage P 1u / N 0.5u: 1.253 V at tt, 1.349 V
   at fast_hot (VDDD 1.32 V), 1.161 V at slow_cold (1.08 V).
4. cal_dig ended at code 42 instead of 43 with a gain-100 amplifier stand-in. Cause: latch
   kickback into unequal source capacitances (1k plus 100 fF on INP, 1k alone on INM) gives
   about 7 mV of dynamic offset at the latch (scratch build/work_C/kick2.sp, tt: trip between
   -10 and -5 mV; with equal capacitances between -2 and 0 mV); at gain 100 that is 0.07 mV at
   the amplifier input, more than the 0.05 mV residual of the test. Fix: stand-in gain 3000
   (70 dB, under what a two-stage amplifier has open loop). For the real amplifier this offset
   divides by its open-loop gain; see open items.
5. Bench slips (fixed): the latch bench flipped its input on a CLK rising edge (race); `>`
   inside an ngspice .control `let` is an output redirect (use gt/lt); Icarus 13 returns 1
   from $isunknown on any concatenation (the bench uses an XOR reduction against 1'bx); Yosys
   `check -assert` saw every flop output undriven until the Liberty was read with
   `read_liberty -lib`.

## Open items and notes for the lead

- Makefile target rtl: `iverilog -g2012 -o build/rtl/vref_cal.vvp rtl/vref_cal.sv`; for the
  power: `yosys -s rtl/synth.ys` (it runs rtl/synth.tcl; `yosys -c rtl/synth.tcl` is the same)
  then `sta -no_init -exit rtl/power.tcl` (prints `logic_ua = ...`); both honour $TYP_LIB and
  power.tcl $NETLIST, as the Makefile passes them. `make rtl` and `make rtl-test` run clean.
  The Makefile's rule for build/rtl/vref_cal_syn.v should list rtl/synth.tcl as a prerequisite
  too (the steps live there). RTL bench: `iverilog -g2012 -o build/rtl/tb_vref_cal.vvp
  tests/rtl/tb_vref_cal.sv rtl/vref_cal.sv && vvp -n build/rtl/tb_vref_cal.vvp` (last two
  lines `failures = N`, `unknown_outputs = N`): the logic_bench and logic_reset rows can take
  them from a command bench.
- For the amplifier (helper A): with a keep-or-clear SAR where cmp = 1 clears, the half-LSB
  shift in CAL must make the latch see the residual minus half a step (output above VGR only
  when the residual exceeds +0.5 LSB); the other sign gives a residual in (-1.5, -0.5] LSB.
  The latch's kickback offset grows with unequal capacitance at OUT and VGR (7 mV for 100 fF
  against none at 1k); it is harmless once divided by the open-loop gain, but keep the two
  nodes' capacitances alike, and check the OUT recovers from the kick before the next strobe
  (3 us later).
- ls_up with VDDD absent and VDD present: both pull-downs off, the cross-coupled pair keeps
  whatever state it powered up in, so CAL/OS/STROBE/TRIM are undefined until VDDD comes.
  Not handled (the logic is held in reset by RST_N then anyway).
- The latch's Q at power-up is undefined until the first strobe; the logic reads cmp only after
  a strobe, so nothing depends on it.
- Not run yet: mismatch samples of the latch (offset sigma expected about 5 mV from the input
  pair, 7 mV um / 2 um per device), rows for these benches (the lead's project rows file).
