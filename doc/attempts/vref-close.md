# V_REF as the loop closes (row vref_close)

When CAL falls, the follower's gate moves from its hold at VGR to the amplifier's output. The
amplifier has just run open loop (about 105 dB), so its output sits at a rail, and the follower
is off until the Miller loop slews back (Cc 7.4 pF from a 4 uA tail, about 0.5 V/us). V_REF then
falls to its PTAT part for about 2 us. The least V_REF from CAL's fall on is 0.39 to 0.82 of its
final value over the corners and temperatures (run CI-a8d37fb), against 0.98 or more.

## Attempts

1. **Preset by an auxiliary pair (built, taken out).** For 8 cycles after the last bit, with CAL
   still high, the amplifier's M2 gate went back to INM, Cc was closed and an auxiliary PMOS pair
   compared OUT with VGR on the first stage's nodes, so OUT came to within about 1 mV of the
   closed-loop gate voltage before the gate moved. The dip was gone in the start-up bench, but
   the DC searches then failed at fast_hot in 13 of 30 spread samples on the extracted core
   (design notes, change 13 and failures B8, B9, T9), so the preset was taken out.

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
