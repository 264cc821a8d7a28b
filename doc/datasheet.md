# GIRDER-VREF datasheet

GIRDER-VREF is a 1.0 V current-mode voltage reference for automotive sensor-interface chips in
IHP SG13G2. It runs from 2.7 to 3.6 V over -40 to 125 C and draws 100 uA or less with its
calibration logic. A PTAT current and a V_BE/R CTAT current are summed into one rppd resistor, so
V_REF rests on resistor and mirror ratios. The offset of the CTAT amplifier is calibrated at every
power-up by a StrongARM latch and a 6-bit SAR, and six PTAT trim bits set V_REF within plus or
minus 4%.

@@CHARACTERISTICS@@

## Pinout

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground, shared by the logic |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| CLK | in | VDDD | 1 MHz calibration clock |
| RST_N | in | VDDD | active-low reset; each release starts a calibration |
| TRIM[5:0] | in | VDDD | PTAT trim code, static; 32 is the untrimmed code |
| VREF | out | analog | 1.0 V reference output |
| READY | out | VDDD | asserted once the offset code is held and the loop has settled |
| CAL_SAT | out | VDDD | asserted when the calibration ends at code 0 or 63 |

## Operation

After VDD and VDDD are up and RST_N is released, the logic waits until the core runs (OK) and VDD
is above its good level (GOOD, about 2.5 V rising), then for a settle count. During calibration
(CAL) the amplifier runs open loop with both input gates on V_BE3, the follower's gate is held at
VGR so that V_REF is already near its value, and the latch compares the amplifier output with
VGR once a bit. The SAR sets the 6-bit offset DAC (0.5 mV steps, -16 to +15.5 mV), then the loop
is closed and READY is asserted about 64 clock cycles after RST_N. The code is held until RST_N
or GOOD falls. GOOD falling clears READY and the calibration state without a clock, and a new
calibration runs once CLK is back.

## Integration notes

- VREF has a source resistance of about R_OUT (80 kOhm) and must drive gates only. The benches
  load it with one hv PMOS gate (20/1 um) and 1 pF, and every figure here is taken with that load.
- Apply VDDD and release RST_N at any time; the calibration waits for GOOD, so VDD may come
  late or ramp slowly (tested: VDD 50 us after VDDD, and a 1 ms VDD ramp).
- CLK must run from RST_N's release until READY. It may be stopped after READY; a VDD dip then
  still clears READY, and the next calibration starts when CLK returns.
- Wait for READY before using VREF. V_REF dips for about 2 us when CAL falls at the end of the
  calibration (see Limitations).
- CAL_SAT asserted means the offset lay outside the DAC's range; V_REF is then not corrected
  in full.
- TRIM is read continuously. Set it once at test, with the code that gives the flattest curve
  at the part's own process (the best code was 28 to 34 at the three corners).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| CLK frequency | | 1 | | MHz |
| VREF load | | gate and 1 pF | | |

Absolute maximum ratings are those of the kit's sg13_hv devices and are not characterised here.

@@FIGURES@@

## Limitations

@@LIMITATIONS@@
