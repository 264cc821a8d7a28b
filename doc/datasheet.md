# GIRDER-VREF datasheet

GIRDER-VREF is a 1.0 V current-mode voltage reference for automotive sensor-interface chips in
IHP SG13G2. It runs from 2.7 to 3.6 V over -40 to 125 C and draws 100 uA or less with its
calibration logic. A PTAT current and a V_BE/R CTAT current are summed into one rppd resistor, so
V_REF rests on resistor and mirror ratios. The offset of the CTAT amplifier is calibrated at every
power-up by a StrongARM latch and a 6-bit SAR, and six PTAT trim bits set V_REF within plus or
minus 4%.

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
| READY | out | VDDD | asserted once the offset code is held and the loop is closed; V_REF can still be settling (see Limitations) |
| CAL_SAT | out | VDDD | asserted when the calibration ends at code 0 or 63 |

## Operation

After VDD and VDDD are up and RST_N is released, the logic waits until the core runs (OK) and VDD
is above its good level (GOOD, about 2.55 V rising), then for a settle count. During calibration
(CAL) the amplifier runs open loop with both input gates on V_BE3, the follower's gate is held at
VGR so that V_REF is already near its value, and the latch compares the amplifier output with
VGR once a bit. The SAR sets the 6-bit offset DAC (0.5 mV steps, -16 to +15.5 mV), then the loop
is closed and READY is asserted 29 clock cycles after the later of RST_N and GOOD. The code is held until RST_N
or GOOD falls. GOOD falling clears READY and the calibration state without a clock, and a new
calibration runs once CLK is back.

## Integration notes

- VREF has a source resistance of about R_OUT (80 kOhm) and must drive gates only. The benches
  load it with 1 pF and the gate of one hv PMOS (20/1 um), which is biased from VDD (100 kOhm
  from VDD to its source, 100 kOhm from its drain to ground). Every figure here is taken with
  that load.
- Apply VDDD and release RST_N at any time; the calibration waits for GOOD, so VDD may come
  late or ramp slowly (tested: VDD 50 us after VDDD, and a 1 ms VDD ramp).
- CLK must run from RST_N's release until READY. It may be stopped after READY; a VDD dip then
  still clears READY, and the next calibration starts when CLK returns.
- VREF is within 0.5 % of its final value by the start-up time (Electrical characteristics),
  which counts both READY and the dip after CAL falls; at the slow corner READY can rise first.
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
| VREF load | | biased PMOS gate and 1 pF | | |

Absolute maximum ratings are those of the kit's sg13_hv devices and are not characterised here.

## Electrical characteristics

Figures are from run CI-4f4616c (`.ci/run` on a clean clone of commit 4f4616c, which runs
`signoff run` on every configuration) unless the source says otherwise. Min and max are taken
over the corners tt (typical, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, resistors, capacitors
and npn at wcs) and fast_hot (ff, 3.6 V, 125 C, bcs), over -40, 27 and 125 C where the row asks
them, and over the mismatch samples where there are any. Typ is the tt figure. Every whole-IP
figure simulates the drawn core as extracted (capacitance only) with the other blocks as
schematics; TRIM is 32 unless the condition names the best code.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| V_REF | tt, 27 C, after READY | | 1.0002 | | V | whole IP, extracted |
| V_REF | every corner, -40, 27 and 125 C | 0.9955 | | 1.0052 | V | whole IP, extracted |
| V_REF spread, 3 sigma / mean | 27 C, 30 mismatch samples a corner, before trim | | 1.25 | 1.26 | % | DC search, extracted |
| V_REF spread, 3 sigma / mean | 27 C, 200 draws at tt, 100 at slow_cold and fast_hot, seeds CI does not use (`make spread-long`, commit 435f372's circuit) | 1.20 | 1.22 | 1.36 | % | DC search, extracted |
| Box TC at the best trim code | -40 to 125 C | 6.91 | 7.71 | 7.71 | ppm/C | DC sweep, extracted |
| Best trim code | | 28 | 32 | 34 | | DC sweep, extracted |
| V_REF at the best trim code | 27 C | | 1.0001 | | V | DC sweep, extracted |
| Trim range, TRIM 0 and 63 against 32 | 27 C | -44.5 | | +43.3 | mV | trim bench, extracted core |
| Trim step at the major carry (31 to 32) | 27 C | 1.19 | 1.21 | 1.23 | mV | trim bench, extracted core |
| Trim step, all 64 codes | 27 C, `make model-sweeps` on commit 435f372 | 1.20 | | 1.41 | mV | model |
| Line regulation | VDD 2.7 to 3.6 V, 27 C | | 1.44 | 1.46 | mV/V | DC, extracted |
| PSRR | 1 kHz, VREF loaded | 51.5 | 55.7 | | dB | AC, extracted |
| Supply current, VDD and VDDD with the logic | tt, including the current of the benches' VREF load device, biased from VDD | | 67.7 | | uA | whole IP, extracted, with OpenSTA's logic power |
| Start-up time, V_REF within 0.5% and READY | 10 us supply ramp | 41.3 | 43.3 | 47.3 | us | whole IP, extracted |
| Amplifier offset after calibration | 10 mismatch samples a corner | 0.015 | | 0.431 | mV | whole IP, extracted |
| Offset drift, code held from 27 C | -40 and 125 C, 10 samples a corner | 0.080 | | 0.338 | mV | DC, extracted |
| Offset DAC step | | 0.507 | | 0.517 | mV | dac bench (closed loop), extracted core |
| Offset DAC range | | -15.97 | | +15.95 | mV | dac bench (closed loop), extracted core |
| GOOD rising threshold | -40 to 125 C, without mismatch (see Limitations) | 2.536 | 2.545 | 2.566 | V | supply_trip, extracted core |
| GOOD falling threshold | -40 to 125 C, without mismatch | 2.414 | 2.422 | 2.446 | V | supply_trip, extracted core |
| Phase margin of the CTAT loop | | 80.6 | 83.1 | | deg | loop bench, extracted core |
| Noise density | 10 Hz | 3.01 | 3.60 | 4.59 | uV/sqrt(Hz) | .noise, extracted (estimate) |
| Noise density | 1 kHz | 306 | 345 | 409 | nV/sqrt(Hz) | .noise, extracted (estimate) |
| Noise density | 100 kHz | 143 | 149 | 154 | nV/sqrt(Hz) | .noise, extracted (estimate) |
| Integrated noise | 0.1 to 10 Hz | 24.3 | 29.1 | 37.2 | uV rms | .noise, extracted (estimate) |
| Integrated noise | 10 Hz to 100 kHz | 60.5 | 64.8 | 70.7 | uV rms | .noise, extracted (estimate) |

The noise figures are an estimate from .noise at the operating point after READY, with the clock
and the latch idle: ngspice has no periodic noise analysis, and the reference is clocked only
during calibration. The spread rows read sigma/mean 0.00416 to 0.00420 on CI's 30 draws a corner,
and 0.00406, 0.00400 and 0.00452 at tt, slow_cold and fast_hot on the long record
(doc/spread-long.md). Over 1000 draws of the model's fitted mismatch terms it is 0.00329 to
0.00331 (`make model-sweeps` on commit 435f372, model): the model's terms miss about 2.5 mV of
the transistors' spread, which a paired run at fast_hot puts on Q3, the copies and the resistors
(design notes, A13).

The model (doc/model.md) tracks the transistors' V_REF(T) within 0.12 mV at every corner (row
model_track, run CI-4f4616c); its sweeps give the trim transfer, the TC at every code and the spread
curves below.

## Typical characteristics

![V_REF against temperature](img/vref_temp.png)

V_REF against temperature at the best trim code, from the tc bench's check sweep (extracted core,
run CI-6fb9fbf), with the model's curve (dashed, `make model-sweeps` on commit 435f372).

![PSRR](img/psrr.png)

PSRR against frequency (extracted core, run CI-4f4616c).

![Start-up](img/startup.png)

Start-up and calibration at tt, 27 C (whole IP, extracted core, run CI-4f4616c). The dip of V_REF when
CAL falls is described under Limitations.

![Trim transfer](img/trim_transfer.png)

V_REF against the trim code at 27 C (solid), -40 C (dotted) and 125 C (dashed) at the three corners (model, `make model-sweeps` on commit 435f372).

![Offset after calibration](img/offset_cal.png)

Amplifier offset after calibration, 10 mismatch samples at each corner (whole IP, extracted core,
run CI-4f4616c).

![Noise density](img/noise.png)

V_REF noise density after READY (extracted core, run CI-4f4616c, an estimate from .noise).

![V_REF spread](img/vref_spread.png)

V_REF at 27 C over 1000 draws of the model's fitted mismatch terms at each corner (model, same sweeps). The transistors spread more (Electrical characteristics).

![TC against trim code](img/tc_by_code.png)

Box TC against the trim code (model, same sweeps).

![Layout of vref_core](vref_core_layout.png)

The drawn core, vref_core: 286 x 215 um (61,585 um2), with the NMOS forcing pair on top, the PMOS
block over the resistor row and the npn array below it; every unit is named by its device.

## Limitations

- V_REF falls to 0.44 to 0.87 of its final value when CAL falls at the end of the calibration,
  because the amplifier leaves its open-loop state at a rail (run CI-4f4616c;
  doc/attempts/vref-close.md, three attempts). READY comes 3 cycles after CAL falls. At
  slow_cold, with and without mismatch, it rises while V_REF is still outside its 0.5 % band
  (and at tt, -40 C, just before V_REF enters it), so there READY fails as a sign that VREF
  has settled. The start-up time counts the later of the two.
- GOOD's thresholds vary with mismatch by 44 to 46 mV (sigma over 55 draws at each of ss_hot
  and ff_hot_low, schematic core, outside CI; doc/crossings.md). Every draw rose by 2.690 V, but
  three sigma of the rising threshold reach 2.694 V at ff_hot_low and 2.395 V at ss_hot, so a
  die at the tail can fail to start its calibration at VDD 2.7 V.
- The noise is above the project's design targets of 50 uV rms (10 Hz to 100 kHz) and 20 uV rms
  (0.1 to 10 Hz). The core's diode-side mirror PMOS and the follower's mirror pair dominate it.
- V_REF follows VDD by about 1.45 mV/V (the project aims at 0.5 mV/V) and PSRR at 1 kHz is 51.5
  to 56 dB (aim 60 dB): the core's forcing pair sees VDD on MN2's drain. A cascoded pair that
  meets both on the schematic needs the core redrawn (doc/attempts/line-reg.md).
- V_REF's spread before trim is 0.0045 sigma/mean at fast_hot on the long record, at the edge of
  the 0.0045 aimed at (doc/spread-long.md).
- Only vref_core is drawn; the other analog blocks are schematics with estimated wire loads, and
  the logic's layout comes from the stock OpenROAD flow (doc/flow.md), not yet joined to the
  analog part.

