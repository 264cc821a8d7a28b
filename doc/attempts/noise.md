# V_REF noise (rows noise_wideband and noise_lowfreq)

The rows ask for 50 uV rms or less from 10 Hz to 100 kHz and 20 uV rms or less from 0.1 to 10 Hz,
estimated by .noise at the calibrated operating point (benches/dcsearch.py, mode noise). Run
CI-2fc8351 gave 67.5 / 71.9 / 78.0 uV and 29.8 / 34.4 / 42.8 uV at slow_cold / tt / fast_hot
(extracted core). Both rows stay missed after the attempts below. Figures called scratch come from
a copy of the noise bench's deck with ngspice's summary taken over each band (not committed).

## Where the noise comes from

The density at tt is 4.25 uV/sqrt(Hz) at 10 Hz, 406 nV at 1 kHz, 273 nV at 10 kHz and 158 nV at
100 kHz, so 61 of the 72 uV lie between 10 and 100 kHz (`signoff sim signoff/girder_vref.toml
noise --corner tt --samples 0 --schematic`, 72.3 uV against 71.9 uV on the extracted core). The
low band is flicker noise alone.

Three paths carry nearly all of it to VREF:

- A voltage in series with dV_BE in the PTAT loop (R_PTAT's thermal noise, the gate noise of the
  forcing pair MN1 and MN2) reaches V_REF about 5.4 times larger (R_OUT / R_PTAT times the
  2.35 I_U of PTAT current in R_OUT).
- MP2, the diode-connected mirror device that makes VBP, turns its own current noise into an
  error of every unit copy on VBP, directly and again through the loop. It counts about 1.8
  times its relative current noise, each MP1 device about 0.4 times (MP2 gives 3.75 times the
  noise of MP1A in the scratch run).
- The follower's mirror MT1/MT2 copies I_CTAT into R_OUT, so its current noise lands on V_REF
  as it is.

Shares at tt (scratch, schematic core, uV rms; each device's generators summed in quadrature):

| Device | 10 Hz to 100 kHz | of which flicker | 0.1 to 10 Hz |
|---|---|---|---|
| MP2 (core, 4u/20u on VBP) | 35.2 | 23.0 | 27.4 |
| MT1, MT2 (follower, each) | 25.3 | 8.2 | 9.5 |
| R_PTAT (7 units together) | 30.7 | 0.8 | 0.7 |
| MN2 (forcing device) | 22.0 | 4.8 | 3.6 |
| MN1 | 15.3 | 3.4 | 2.5 |
| MP1A, MP1B (each) | 9.4 | 6.1 | 7.3 |
| ptat_trim MA1, MA2 (each) | 8.2 | 4.4 | 5.1 |
| ctat_amp M1, M2 (each) | 6.5 | 4.0 | 4.6 |
| Total | 72.3 | | 34.4 |

At fast_hot MP2 gives 41.8 and 36.4 uV of 78.4 and 42.8 uV.

What each fix can buy follows from this. The thermal part of the PTAT loop and of MP2 is set by
I_U (2.1 uA) and does not shrink with device size, so the wide band needs a filter. A single pole
at 20 kHz on the tt density leaves 49.2 uV, one at 10 kHz 41.4 uV. No filter of practical size
reaches the low band. There, the relative flicker noise of a mirror device at fixed current and
overdrive falls as one over the square root of its gate area, and the gate area of MP2 and MP1
sits on VBP, whose capacitance sets the core's settling (core_start, 20 us).

## Attempts

1. **A capacitor on VREF and a longer follower mirror (both taken out).**
   Twelve cap_cmim of 75 um x 75 um (101 pF, the largest MIM device the rules allow) from VREF
   to VSS in spice/vref_analog.spice put a pole near 20 kHz with R_OUT. MT1 and MT2 went from
   96u/10u to 48u/20u (12 fingers of 4u/20u), MT3 and MT4 from 8u/10u to 4u/20u, so the copies
   stay one finger each: same area, half the gm/I. Extracted core, `signoff sim
   signoff/girder_vref.toml noise --corner X --samples 0`:

   | | slow_cold | tt | fast_hot |
   |---|---|---|---|
   | 10 Hz to 100 kHz, both changes | 40.4 | 46.8 | 55.9 |
   | 10 Hz to 100 kHz, mirror alone | 62.4 | 67.8 | 75.1 |
   | 0.1 to 10 Hz, either | 27.7 | 33.1 | 42.3 |

   The capacitor slows V_REF's recovery from the dip when CAL falls (row vref_close) by R_OUT C.
   The start-up bench at tt, 27 C gave t_start_us 86.9 against 77.3 us (`signoff sim
   signoff/girder_vref.toml startup --corner tt --samples 0 --at temp=27`), and a scratch copy
   of that run's deck at slow_cold, -40 C gave 100.8 us, over the 100 us of startup_time. The dip
   itself became shallower (vref_min_after_cal_rel 0.950 at tt and 0.904 at slow_cold). The
   capacitor was taken out. The mirror change cost no row in the block benches (pm_ctat 83.7 /
   81.2 / 83.7 degrees, psrr_1k 54.4 / 49.8 / 54.7 dB, tc_box 7.88 / 7.87 / 7.11 ppm/C at codes
   32 / 28 / 34 at tt / slow_cold / fast_hot, dac_lsb 0.501 mV and model_track 0.124 mV at tt),
   but the whole IP's start-up run at tt, 125 C then stopped at 13.57 us with "timestep too small"
   in a core npn13G2 (`signoff sim signoff/girder_vref.toml startup`; design notes, failure N4),
   where the 96u/10u mirror runs through. For 4 uV of the 72 uV it was taken out as well.

2. **The core's mirror devices as composites of units (schematic core, scratch, not drawn).**
   MP2, MP1A and MP1B each became two series strings of two 4u/20u units in parallel, so they
   keep the unit's W/L and bias and have four times its area. With attempt 1's capacitor and
   mirror:

   | | slow_cold | tt | fast_hot |
   |---|---|---|---|
   | 10 Hz to 100 kHz | 36.0 | 40.8 | 47.0 |
   | 0.1 to 10 Hz | 18.9 | 21.3 | 25.7 |
   | 10 Hz to 100 kHz, without the capacitor | 56.9 | 60.8 | 65.6 |
   | V_REF (V) | 0.9999 | 0.9977 | 0.9910 |

   core_start at slow_cold, -40 C and a 10 us ramp went from 11.8 to 17.6 us (`signoff sim
   --schematic signoff/girder_vref.toml core_start --corner slow_cold --samples 0 --at
   temp=-40`, with the composites written into the core's netlist for that run), and the composites
   carry a little less than a unit at the same V_SG, which moves V_REF by -4 mV at tt and -6 mV
   at fast_hot. MP2 alone as a composite gives 23.0 and 28.0 uV in the low band at tt and
   fast_hot, and moves V_REF by -8.6 and -13 mV. The wide band is met at every corner only with
   the capacitor, which attempt 1 showed to break startup_time while the CAL dip remains, and the
   low band is still missed at tt and fast_hot. The core was not redrawn.

3. **The largest composites the low band asks for (schematic core, scratch, not drawn).** MP2 as
   four strings of four units and MP1A and MP1B as in attempt 2, with attempt 1's capacitor and
   mirror: 34.3 / 38.5 / 43.8 uV from 10 Hz to 100 kHz and 16.3 / 17.6 / 20.15 uV from 0.1 to
   10 Hz at slow_cold / tt / fast_hot (53.8 / 57.2 / 61.1 uV in the wide band without the
   capacitor). MP2 of three by three units (MP1A and MP1B as before) gives 17.0 / 18.7 / 21.7 uV in the low band. With
   the four-by-four core, core_start at slow_cold, -40 C is 20.9 us, over its 20 us, and V_REF
   moves by -8 and -12 mV at tt and fast_hot. The rest of the low band at fast_hot (the follower,
   the trim's always-on copies, the amplifier's pair and load, the forcing pair) is about
   16.5 uV, so the core's mirror must fall to about 11 uV there, which takes more gate area on
   VBP than core_start allows.

## Result

Both rows stay missed, and no change is kept: the figures are those of run CI-2fc8351, 67.5 /
71.9 / 78.0 uV from 10 Hz to 100 kHz and 29.8 / 34.4 / 42.8 uV from 0.1 to 10 Hz (extracted
core); the best measured was attempt 1's mirror, 62.4 / 67.8 / 75.1 and 27.7 / 33.1 / 42.3 uV,
which stopped a start-up run. The wide band can
be met with a capacitor on VREF and a larger MP2 once V_REF no longer dips when CAL falls, at the
cost of core_start margin. The low band at fast_hot needs either more core current or a core
whose settling does not rest on the gate capacitance of its mirror.
