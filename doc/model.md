# GIRDER-VREF Python model

The model (model/girder_vref.py) gives V_REF against temperature, supply, trim code and the
amplifier's residual offset. Its parameters are fitted at each corner to DC block benches by the
model bench (benches/model.py, bench `model`), which also compares the model's V_REF(T) with the
transistors' own DC sweep. Records too long for CI (trim transfer, 1000 mismatch draws, TC at
every trim code) are made by `make model-sweeps`.

## Equations

A CTAT current and a PTAT current are summed into R_OUT:

    V_REF  = R_OUT(T) (I_CTAT + I_PTAT) + s_VDD (VDD - VDD_corner)
    I_CTAT = c(T) (V_BE3(T) + V_os) / R_CTAT(T) * G / (1 + G)
    I_PTAT = m(code, T) I_U(T),   I_U = g(T) V_T ln(8 p) / R_PTAT(T)
    m      = (w_on(T) + sum of b_i w_i(T)) / 128
    V_BE3  = V_G0 - (V_G0 - V_BE3(27 C)) T / T27 - XTI V_T ln(T / T27)
    R(T)   = R(27 C) (1 + tc1 dT + tc2 dT^2)

c is the follower's copy ratio into VREF, G the CTAT loop's DC gain, p = 4 the current ratio of
the core's two sides (8 p = 32), and s_VDD the supply's share at DC. The resistors share one rppd unit, so
their temperature coefficient cancels in R_OUT / R_CTAT and R_OUT / R_PTAT.

V_os is V(RCT) - V(VBE3) after calibration. The amplifier's input offset at DAC code k is
V_in(k) = Z(T) - (k - 32) L(T), with Z the offset at the zero code and L the DAC step. During CAL
the DAC is lowered by half a step, so the SAR keeps k = floor(32.5 + Z/L) at 27 C (0 to 63), and
the residual V_in(k) lies within half a step. The code is held, so Z(T) and L(T) carry the
residual's drift to -40 and 125 C.

The noise term is a density of white plus 1/f, S(f) = S_w + K / f, fitted by least squares on
relative error to the densities at 10 Hz, 1 kHz and 100 kHz that the noise bench prints
(`noise_from_bench` takes its figures). A term that would come out negative is dropped.
Integrated noise is sqrt(S_w (f2 - f1) + K ln(f2 / f1)).

## Parameters and their benches

Every parameter is fitted at the corner from the block decks below, which the model bench writes
and runs itself. The transistors' V_REF(T) sweep is never used for a fit.

| Parameter | Bench deck | Measured | Fit |
|---|---|---|---|
| V_G0, V_BE3(27 C), XTI | core (vref_core and startup), -40 to 125 C in 5 C steps | V(VBE3) | least squares, linear in all three |
| R_OUT, R_CTAT, tc1, tc2 | core, VREF held at 1.0 V and RCT at 0.6 V | held voltage over current | quadratic, one tc pair for both |
| R_PTAT | none (no port) | 8.75/16 of R_OUT, the unit counts | |
| g(T) | core, a unit copy (two 2u/20u halves, cascode halves 2u/2u) into 1.0 V | I_U R_PTAT / (V_T ln 32) | cubic |
| w_on(T), w_i(T) | core and ptat_trim into 1.0 V, codes 0, 1, 2, 4, 8, 16, 32 | output over the unit copy, times 128 | quadratic |
| c(T) | the closed CTAT loop as in use (trim at 32, VREF loaded) | ICTAT over the follower's source current | quadratic |
| Z(T) | closed loop at DAC code 32 | V(VBE3) - V(RCT) | cubic |
| L(T) | closed loop at DAC codes 0 and 63 | (V_in(0) - V_in(63)) / 63 | quadratic |
| G | closed loop, AC at 1 Hz, broken at the amplifier output | loop gain | |
| s_VDD | closed loop, AC at 1 Hz from VDD | real part of v(VREF) / v(VDD) | |

The half-step shift of CAL is taken at its design value (0.5 step); the dac bench measures it
(cal_shift_lsb). The model leaves out the latch's offset, switch injection and the amplifier's
finite gain in CAL, which the whole-IP start-up bench includes.

## The model bench

The bench runs three decks: the core with ptat_trim (seven DC temperature sweeps), the closed
CTAT loop (an operating point, two single-frequency AC analyses and three DC temperature sweeps)
and the whole analog part (vref_analog), as the tc bench does. In the last deck the SAR search
runs in DC at 27 C, the code is held and V_REF is swept from -40 to 125 C at the model's best trim
code. It prints:

| Figure | Meaning |
|---|---|
| vref_err_mv | largest \|model - transistors\| over -40 to 125 C (row model_track, 3 mV) |
| vref_27 | model's V_REF at 27 C at its best trim code (row model_vref_27, 0.99 to 1.01 V) |
| tc_ppm | model's box TC at its best trim code |
| trim_span_lo_mv, trim_span_hi_mv | model's V_REF at TRIM 0 and 63 less TRIM 32, 27 C |
| best_code, cal_code | model's best trim code and its predicted offset code |
| sar_code, tc_transistors_ppm | the transistors' offset code and box TC at the same trim code |
| loop_gain_db, psrr_dc_db | G and -20 log10 \|s_VDD\| |
| noise_0p1_10hz_uv, noise_10hz_100khz_uv, noise_corner_hz | the model's noise term, fitted to the noise bench's three densities, which the model bench runs itself (benches/dcsearch.py, mode noise) |

It writes the fitted parameters to model_params.json in its run folder. The figures below are
from `signoff sim signoff/girder_vref.toml model --corner X --samples 0` (run by `make
model-sweeps`), with the drawn core extracted and the other blocks as schematics; each run took
about 70 s of CPU before the noise term was connected, and 93 s after it at tt.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vref_err_mv | 0.111 | 0.109 | 0.117 |
| vref_27 (V) | 0.9989 | 0.9989 | 1.0002 |
| tc_ppm | 8.10 | 8.32 | 7.59 |
| trim_span_lo_mv / trim_span_hi_mv | -44.4 / +43.2 | -44.3 / +43.1 | -44.5 / +43.3 |
| best_code / cal_code / sar_code | 31 / 32 / 32 | 28 / 32 / 32 | 34 / 32 / 32 |
| tc_transistors_ppm | 7.70 | 7.71 | 6.91 |
| loop_gain_db / psrr_dc_db | 102.5 / 58.4 | 104.4 / 52.6 | 94.4 / 58.4 |

These are from `make model-sweeps` on commit 435f372 (the core of 16:128 units, extracted). The remaining error is mostly the fit of V_BE3 (within 0.07 mV of the core's sweep) and a small
step near 70 C in the core's sweeps (in V_BE3 and I_U alike), which the polynomials smooth over. The planted fault
ictat_copy_finger (one finger fewer in the follower's copy into VREF) moves vref_27 to 0.915,
0.914 and 0.916 V (best codes 6, 3 and 9 at tt, slow_cold and fast_hot), while vref_err_mv stays
0.12 to 0.14 mV (same command on a patched copy of the project).

The model's noise term gives 22.7 uV rms from 0.1 to 10 Hz and 56.0 uV rms from 10 Hz to
100 kHz at tt, with its 1/f corner at 5.3 kHz (same run); on the core before, the noise bench
integrated its own curve to 34.4 and 71.9 uV where the model gave 27.1 and 61.0 uV. The density has more shape than white plus 1/f, so
the two-term fit through three points reads 15 to 21% low; the noise rows judge the bench's own
integrals, and the model's term serves sweeps only.

## Long records

`make model-sweeps` runs the model bench at tt, slow_cold and fast_hot into build/model/CORNER/,
then model/sweeps.py writes build/model/sweeps/ (CSV, one header line):

| File | Columns |
|---|---|
| trim_transfer_CORNER.csv | code, vref_m40, vref_27, vref_125 (V, all 64 codes, offset calibrated at 27 C) |
| spread_CORNER.csv | draw, vref (V at 27 C, TRIM 32), offset_mv (input offset after calibration) |
| tc_by_code_CORNER.csv | code, tc_ppm |
| vref_temp_CORNER.csv | temp (1 C steps), vref at the best code |

## Mismatch terms

Each of the 1000 draws (seed 1) takes one standard normal number for each term below and
applies it to the corner's fitted parameters. The sigmas come from the kit's mismatch figures
applied to the device sizes of the schematics; the sensitivities are the model's own.

| Term | Sigma | Taken from |
|---|---|---|
| Q3's saturation current | 10 % / sqrt(8) = 3.5 % | npn13G2 draws qarea = agauss(1, 0.1) per instance; 8 units. V_BE3 moves by V_T ln(1 + draw), 0.91 mV at 27 C |
| Core's Q1 and Q2 arrays | 10 % sqrt(1/16 + 1/128) = 2.65 % | 16 and 128 units; dV_BE moves by V_T ln(1 + draw), 0.68 mV of 89.6 mV |
| Forcing pair | 0.130 mV on dV_BE | 7 mV um / sqrt(WL) of sg13_hv_nmos: MN1 14400 um2 (0.058 mV) and MN2 3600 um2 (0.117 mV) |
| R_OUT / R_CTAT | 0.17 % sqrt(1/16 + 1/16.75) = 0.059 % | rppd 1.5 % um / sqrt(WL), unit 2 x 38.3 um: 0.17 % a unit |
| R_OUT / R_PTAT | 0.17 % sqrt(1/16 + 1/8.75) = 0.071 % | as above, 8.75 units |
| Follower's copy into VREF | 0.07 % | 4.5 mV um / sqrt(WL) of sg13_hv_pmos: MT1 and MT2 96u/20u, 1920 um2 each, 0.05 % each at about 0.42 V overdrive |
| PTAT copies into VREF | 0.14 % on every trim weight | unit of two 2u/20u halves (0.50 mV, 0.11 % at 0.9 V overdrive), the diode and the copies |
| Amplifier's raw offset | 0.73 mV | the dac bench's zero over 10 mismatch samples at tt (design notes, ctat_amp) |

With these terms the model's sigma/mean of V_REF at 27 C is 0.00330 at tt (0.00329 slow_cold,
0.00331 fast_hot; `make model-sweeps` on commit 435f372). The transistors' own long record on
seeds CI does not use is in doc/spread-long.md. The extracted core's higher figure on CI's 30
draws before (0.0060 against 0.0045 on the schematic) was the draw itself, not the extraction:
ngspice deals the draws instance by instance, and the extracted core's extra instances dealt
all 30 samples anew (design notes, A10). The offset after calibration spans -0.25 to
+0.25 mV in the draws: the SAR's rounding alone, since the model has no latch offset or injection.
