# Calibration logic

rtl/vref_cal.sv is a 6-bit successive-approximation search, MSB first, on the amplifier's
offset code os. While cal is asserted the amplifier runs open loop and the StrongARM latch
compares its output with VGR, the follower's closed-loop gate voltage. cmp = 1 means the
amplifier output is above VGR, so the correction must go down and the trial bit is cleared. The
half-LSB shift that makes the search round instead of truncate is analog (inside the amplifier
while cal is asserted), and the logic only keeps or clears bits.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 1 MHz calibration clock |
| rst_n | in | asynchronous, active low (the chip's power-on reset) |
| ok | in | PTAT core running (startup cell through ls_down), asynchronous |
| good | in | VDD above its threshold (supply_ok through ls_down), asynchronous |
| cmp | in | latch decision through ls_down, 1 = amplifier output above VGR, synchronous to strobe |
| os[5:0] | out | offset code to the amplifier through ls_up |
| cal | out | 1 = calibration: amplifier open loop, follower gate held at VGR |
| strobe | out | latch clock, a pulse of one cycle; the latch decides on its rising edge and holds the decision until the next |
| ready | out | asserted once the offset code is held and the loop is closed; V_REF can still be settling (datasheet, Limitations) |
| cal_sat | out | the final code is 0 or 63: the offset was out of range |

## Sequence

Edges are counted from the first rising edge of clk after rst_n is released (edge 1). The
sequence is the same when the release comes from good rising, and when ok rises last the count
starts from the first edge after ok's rise.

| Step | Clock edges | Parameter (default) |
|---|---|---|
| reset synchroniser release, while the ok and good synchronisers fill | 2 | |
| ok and good high while the core settles, os = 32 | SETTLE_START | SETTLE_START (6) |
| six bits, MSB first: trial code, amplifier settling, strobe, decision read | 6 (AMP_SETTLE + 1) | AMP_SETTLE (2) |
| loop closed (cal low), then ready asserted and the code held | SETTLE_CLOSE | SETTLE_CLOSE (3) |

A bit's trial code is applied on edge j, the strobe rises on edge j + AMP_SETTLE, so the
amplifier settles for exactly AMP_SETTLE cycles, and on edge j + AMP_SETTLE + 1 cmp is read,
the bit is kept or cleared and the next trial code is applied. The first trial code (32) is
applied in reset, and its edge j is the last edge of the SETTLE_START count. cal falls on the
edge that reads bit 0, and ready rises SETTLE_CLOSE edges later, on edge

    N_READY = 2 + SETTLE_START + 6 (AMP_SETTLE + 1) + SETTLE_CLOSE

which is 29 at the defaults. Strobe k (bit 5 - k, k = 0 to 5) rises on edge
2 + SETTLE_START + AMP_SETTLE + k (AMP_SETTLE + 1), and cal falls on edge
2 + SETTLE_START + 6 (AMP_SETTLE + 1).

| Event at the defaults | Edge | Time (us), edge 1 at 10.25 us |
|---|---|---|
| strobe, bits 5 to 0 | 10, 13, 16, 19, 22, 25 | 19.25, 22.25, 25.25, 28.25, 31.25, 34.25 |
| cal falls | 26 | 35.25 |
| ready rises | 29 | 38.25 |

In the whole IP GOOD rises after RST_N (at 13 to 16 us after a 10 us ramp), so the count
starts later and READY rises at 41.3 to 45.3 us. The counts rest on settling times measured in
the whole IP (design notes, "Settling behind the logic's counts"). SETTLE_CLOSE's were measured
on the previous core; on the present one READY can rise at slow_cold before V_REF is within
0.5 %.

Each parameter must be at least 1. The sequencer has one counter, whose last value is
SETTLE_START - 1 while waiting, AMP_SETTLE in a bit and SETTLE_CLOSE - 1 after cal falls. Its
width is $clog2 of the largest of these plus one (3 bits at the defaults). A parameter below 1
stops elaboration with $fatal, which Icarus, Verilator lint and Yosys (read_slang) all honour
(tests/cases/vref_cal_zero_count.sv sets each to 0 in turn).

## Decision and synchronisers

cmp needs no synchroniser flops. The latch is clocked by the logic's own registered strobe
through ls_up, decides within a few nanoseconds of the strobe's rising edge (under 2 ns in the
latch bench, plus ls_up and ls_down) and holds the decision in its SR stage until the next
strobe. cmp is therefore a synchronous signal that changes only shortly after a strobe edge and
is read on the following edge with almost a whole clock period of margin. The precharge when
strobe falls on that same edge does not disturb the SR stage.

ok and good come from the startup and supply_ok cells with no relation to clk, and keep
two-flop synchronisers. These are cleared by the asynchronous clear itself rather than by the
synchronised reset, so they fill while the reset synchroniser releases. A recovery violation on
the first flop can only make it metastable, which the second flop resolves, and the second flop
captures the first flop's cleared value on the same edge.

## Resets

rst_n and good form one asynchronous clear, arst_n = rst_n & good. Its assertion is
asynchronous, so a VDD power cycle clears ready and restarts the calibration even with the
clock stopped. Its release passes a two-flop reset synchroniser, so every sequencer flop leaves
reset on a clock edge. A glitch of arst_n can only assert the reset (a conservative restart) and
never release it early. When good rises again, the search restarts once ok and good have been
high for SETTLE_START cycles. ok is a start condition only: after ready a fall of ok is not acted
on, because good is the supply watch and a glitch of ok must not throw away a valid code.

## Verification

tests/rtl/tb_vref_cal.sv is a self-checking Icarus testbench around a model of the analog chain.
The amplifier's offset off_lsb (in DAC steps) plus the correction (os - 32) steps, less the
half-step shift while cal is asserted, is the residual. The latch decides on the strobe's rising
edge, cmp = 1 when the residual is positive (amplifier output above VGR), and the decision
reaches cmp 30 ns later and is held until the next strobe. The expected code is the largest code
whose decision is 0, code = floor(32.5 - off_lsb) limited to 0..63, which leaves a closed-loop
residual within half a step. An offset of +10 steps ends at code 22, the correction of -10 LSB
that the sign bench (row cal_sign) requires for +5 mV put in at the amplifier.

The testbench runs its cases on three instances: the defaults, SETTLE_START = 40 with
AMP_SETTLE = 3 and SETTLE_CLOSE = 20 (a 6-bit counter), and every parameter at 1. The expected
edges come from the formulas above and the instance's own parameters. The cases are offsets of
both signs, the rounding edges, both ends, ok rising last, a fall of good during and after the
search and with the clock stopped, and the reset test. At every edge and strobe the testbench
checks the following.

| Check | Rule |
|---|---|
| settling | os unchanged for AMP_SETTLE clock periods, less 20 ns for the level shifters, at each rising edge of strobe |
| decision | each decision used exactly once, on an edge at least 30 ns after its strobe rose, and the bit under trial cleared on cmp = 1 and kept on cmp = 0 |
| sequence | every strobe, cal's fall and ready's rise on the edge the formulas give |
| code | final code, cal_sat, ready and the code held |

It prints failures and unknown_outputs (outputs X or Z after reset), which the rows logic_bench
and logic_reset hold at 0. The planted faults sar_last_bit_kept (bit 0's decision inverted) and
strobe_early (the strobe one cycle early) must make logic_bench fail. The logic's layout comes
from the stock OpenROAD flow (doc/flow.md).
