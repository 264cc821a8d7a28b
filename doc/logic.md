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
| cmp | in | latch decision through ls_down, 1 = amplifier output above VGR |
| os[5:0] | out | offset code to the amplifier through ls_up |
| cal | out | 1 = calibration: amplifier open loop, follower gate held at VGR |
| strobe | out | latch clock, a pulse of one cycle; the latch decides on its rising edge |
| ready | out | the code is held and the loop has settled |
| cal_sat | out | the final code is 0 or 63: the offset was out of range |

## Sequence

| Step | Cycles at 1 MHz | Parameter |
|---|---|---|
| reset synchroniser release | 2 | |
| ok and good synchronisers | 2 | |
| ok and good high while the core settles, os = 32 | 20 | SETTLE_START |
| six bits: trial bit set, amplifier settling, strobe, two cycles through the cmp synchroniser, keep or clear | 6 x 5 | AMP_SETTLE = 2 |
| loop closed (cal low), then ready asserted and the code held | 10 | SETTLE_CLOSE |

ready rises about 64 cycles after rst_n is released.

## Resets

rst_n and good form one asynchronous clear, arst_n = rst_n & good. Its assertion is
asynchronous, so a VDD power cycle clears ready and restarts the calibration even with the
clock stopped. Its release passes a two-flop reset synchroniser, so every state flop leaves
reset on a clock edge. A glitch of arst_n can only assert the reset (a conservative restart) and
never release it early. When good rises again, the search restarts once ok and good have been
high for SETTLE_START cycles. ok is a start condition only: after ready a fall of ok is not acted
on, because good is the supply watch and a glitch of ok must not throw away a valid code.

## Verification

tests/rtl/tb_vref_cal.sv is a self-checking Icarus testbench around a model of the analog chain.
The amplifier's offset off_lsb (in DAC steps) plus the correction (os - 32) steps, less the
half-step shift while cal is asserted, drives the latch, which decides on the strobe's rising
edge and reaches cmp 100 ns later. The expected code is the largest code whose decision is 0,
code = floor(32.5 - off_lsb) limited to 0..63, which leaves a closed-loop residual within half a
step. The testbench checks offsets of both signs, the rounding edges, both ends, a fall of good
during and after the search and with the clock stopped, and prints failures and unknown_outputs
(outputs X or Z after reset), which the rows logic_bench and logic_reset hold at 0. The logic's
layout comes from the stock OpenROAD flow (doc/flow.md).
