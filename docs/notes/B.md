# Notes of block B (ctat_amp, ctat_follower; benches loop, dac, amp_ol)

All figures are schematic (kit models, estimated wire loads), from `signoff sim` runs named
below; "scratch" marks decks in build/work_B/ that are not committed.

## Cells and port orders

- ctat_amp (cells/ctat_amp.sch): VDD VSS VBP VBPC INP INM OUT IFLAT CAL CALB OS5 OS4 OS3 OS2 OS1
  OS0 OSB5 OSB4 OSB3 OSB2 OSB1 OSB0 (as in the bias contract).
- ctat_follower (cells/ctat_follower.sch): VDD VSS VBP VBPC G S ICTAT VGR IFLAT CAL CALB (as in the
  bias contract).

## Design in short

ctat_amp. One unit copy (VBP/VBPC, 2 uA) into an NMOS diode; half of it (1 uA) into a local
PMOS diode MP0 of W/L 2 (Vov about 0.2 V). The tail (4 x MP0, 4 uA) and the second-stage load
(4 x MP0, 4 uA) mirror MP0, not VBP: a unit (4u/20u at 2 uA) has about 0.9 V of Vov, and
V_BE3 + V_SG of the pair (1.75 V at ss, -40 C) would not fit under a cascoded unit at 2.7 V.
Input pair 100u/1u, bulk on the tail, weak inversion (gm/Id 22/V, gm1 about 44 uS): on a PTAT
tail gm1 = I_D/(n V_T) is flat over temperature. NMOS mirror 8u/4u, second stage 16u/4u at 4 uA
(no systematic offset: -0.04 mV at tt). Cc 70u x 70u cmim (7.4 pF), Rz 1u x 80u rppd (21 kOhm).
CAL: NMOS switches move M2's gate from INM to INP inside the cell and open Cc (switch on the o1
side). Offset DAC: unit NMOS 1u/32u = I_b = IFLAT/90 (about 11 nA), binary bits 32..1 I_b
steered to o1 (bit = 1, raises OUT) or d1; a fixed 1.5 I_b on d1 and a half cell (two units in
series, I_b/2) on o1 make code 32 the zero; during CAL the half cell moves to d1: effective code
- 0.5. Step = 2 I_b / gm1 = 0.5 mV. Range: code 32 is zero, so the DAC reaches -32 LSB
(-16.2 mV) and +31 LSB (+15.7 mV).

ctat_follower. MF 48u/1u (12 fingers), source = S (RCT). Its drain current runs through a
self-biased cascode PMOS diode: MT1 96u/10u (gate X), MC1 96u/2u (gate Y), RB 34 kOhm rppd
between X and Y. Copies: MT2/MC2 1:1 to ICTAT; one finger (1/12) to IFLAT and one to the VGR
replica. IFLAT = I_CTAT/12 + I_U/5 (five unit tops in series + unit cascode): 0.62 CTAT to 0.38
PTAT at 27 C, the share that made the DAC step flattest (see below). VGR replica: MR 8u/1u (two
fingers of MF) on four npn13G2 (Q3's density), fed by I_CTAT/12 + I_U/5. Gate hold: TG1 (G-GI,
CAL=0) and TG2 (VGR-GI, CAL=1), each an hv NMOS + PMOS 2u/0.5u.

## Results (schematic)

loop (benches/loop.sp; closed CTAT loop broken at amp OUT by a series AC source; core, startup,
ptat_trim at 32, latch and VREF buffer gate + 1 pF as loads):

| corner | pm_deg | ugf_khz | dc_gain_db |
|---|---|---|---|
| tt | 83.7 | 765 | 102.6 |
| slow_cold | 81.0 | 646 | 104.0 |
| fast_hot | 83.5 | 861 | 94.2 |
| fast_hot at VDD 2.7 V (crossing) | 83.6 | 850 | 94.0 |
| slow_cold, 5 mismatch samples | 80.6..81.3 | 637..656 | 103.9..104.0 |

Runs: build/signoff/girder_vref.sim.loop (one corner at a time; the folder keeps the last).

amp_ol (benches/amp_ol.sp; amplifier at its closed-loop operating point):

| corner | dc_gain_db | gbw_khz | ph_gbw_deg | idd_amp_ua | idd_fol_ua |
|---|---|---|---|---|---|
| tt | 104.9 | 1001 | -97.5 | 11.77 | 17.46 |
| slow_cold | 106.2 | 832 | -100.8 | 8.22 | 18.23 |
| fast_hot | 97.1 | 1182 | -97.9 | 17.33 | 15.04 |

tt, 10 mismatch samples: copy_err_pct (ICTAT against the follower's own current) sigma 0.146%
(-0.23..+0.34), about 0.9 mV sigma on V_REF (target 1.2); ictat_ua 7.62..7.69; idd_amp_ua
11.17..11.93. Runs: build/signoff/girder_vref.sim.amp_ol.

dac (benches/dac.sp; amplifier open loop at V_BE3, IFLAT from a follower held in CAL, null = vd
at which OUT crosses VGR):

| corner | dac_lsb_mv | dac_range_neg_mv | dac_range_pos_mv | dac_zero_mv | dac_step_mid_lsb | cal_shift_lsb | iflat_ua |
|---|---|---|---|---|---|---|---|
| tt | 0.506 | 16.20 | 15.69 | -0.041 | 0.991 | -0.501 | 1.066 |
| slow_cold | 0.512 | 16.38 | 15.86 | -0.037 | 0.984 | -0.498 | 0.973 |
| fast_hot | 0.514 | 16.44 | 15.92 | -0.082 | 0.995 | -0.503 | 1.164 |
| tt, 10 samples | 0.489..0.521 | 15.66..16.74 | 15.16..16.08 | -1.60..+1.00 (sigma 0.73) | 0.72..1.18 (sigma 0.13) | -0.517..-0.496 | 1.054..1.073 |
| slow_cold, 5 samples | 0.505..0.531 | 16.22..17.08 | 15.58..16.36 | -0.05..+0.55 | 0.86..1.20 | -0.517..-0.492 | 0.966..0.980 |
| fast_hot, 5 samples | 0.509..0.524 | 16.33..16.83 | 15.76..16.20 | -0.14..+0.55 | 0.91..1.15 | -0.516..-0.498 | 1.158..1.172 |

dac_step_33_lsb: 0.991 / 0.985 / 0.995 at tt / slow_cold / fast_hot. Step over temperature at
tt (scratch dacr.sp): 0.508 / 0.508 / 0.518 mV at -40 / 27 / 125 C. Runs:
build/work_B/so_dac_<corner>, build/work_B/so_dacmc_<corner> (signoff sim --out; scratch
folders, not committed). One dac run takes about 75 s at tt (five codes, two sweeps each).

## Design failures met (symptom, cause, fix)

1. Tail and second-stage load out of headroom (first sketch). Symptom: a cascoded unit tail
   leaves about 1.5 V of compliance at ss, 2.7 V, -40 C, while the tail sits at V_BE3 + V_SG =
   1.75 V (scratch hand check against a unit's V_SG of 1.5 V at 2 uA). Cause: the contract's unit
   has about 0.9 V of Vov. Fix: a local low-Vov PMOS diode (MP0, 1 uA) for the tail and the load;
   the unit only sets the current. Tail at slow_cold: 1.45 V with VDD 2.7 V.
2. Input pair with its bulk at VDD: V_SG 1.17 V at tt (body effect); the tail would not fit at
   slow_cold. Fix: bulk on the tail (own well): V_SG 0.56 V at tt, and at 125 C the pair keeps
   0.25 V of Vsd above the mirror (scratch ol.sp).
3. DAC step rising with temperature (+7% from -40 to 125 C at tt) with IFLAT = I_CTAT/12 + I_U/4.
   Cause: gm1 falls about 4% at 125 C (the pair leaves weak inversion a little) while IFLAT rose
   2%. Fix: PTAT share of IFLAT cut to I_U/5 (0.38 of IFLAT); the IFLAT diode set to 90 units for
   0.5 mV. Step now 0.508 / 0.508 / 0.518 mV at -40 / 27 / 125 C (scratch dacr.sp, tt).
4. Op point did not converge (gmin and source stepping failed, then "timestep too small") for
   the loop with the real core at tt, -40 C, and for the dac deck. Two causes:
   (a) a real second solution: VGR was fed only by a copy of the follower's own current, so with
   the follower held at VGR (CAL = 1) "follower off, replica off, VGR low" is self-consistent;
   a power-up in CAL could have stayed there, and Newton found it (rct = 0 with rshunt = 1e10).
   Fix: a PTAT kick I_U/5 (MQ1..MQ6) into the replica: no off state; power-up in CAL now lands
   on V_REF 1.0038 V with CAL held (scratch trr.sp, tt).
   (b) the remaining failures at tt, -40 C: `.option rshunt=1e12` in the loop, dac and amp_ol
   decks (1 Tohm from every node; 1 pA at 1 V, against the DAC's 11 nA unit).
5. Offset-DAC mid-code step (31 -> 32) sigma 0.30 LSB (0.37..1.44 LSB in 10 samples at tt) with
   2u/8u weak-inversion units. Cause: current matching in weak inversion is sigma_Vt / (n V_T);
   the MSB transition sums the errors of all bits. Fix: unit 1u/32u (moderate inversion, 4x the
   area of 2u/8u): 0.72..1.18 LSB, sigma 0.13 (10 samples, tt). Scratch check of 30 seeds of the
   current sources alone: 2u/8u 0.42, 2u/16u 0.26, 1u/32u 0.17, 1u/64u 0.10 LSB sigma.
   Cost: the IFLAT node now has about 8 pF of gate; IFLAT (1 uA) charges it in a few us.
6. Half-LSB shift measured by a finite gain (OUT on a resistor) read -1.6 LSB: the second stage
   is far from linear over the code steps. Fix in the bench: match OUT between CAL = 1 and CAL = 0
   and read the vd that does it (same operating point, so no linearity needed), at the code
   nearest the null (at code 32 a sample with -1.6 mV of raw offset clipped OUT and read -0.71).
7. Bench stand-in artefact (scratch only): with an ideal PTAT current for I_U the DAC step moved
   +-6% with the resistor corner, since IFLAT scales as 1/R and gm1 did not. With the real core
   I_U = dV_BE / R_PTAT scales as 1/R too and the step is flat over the corners.

## Open items

- CAL release: at the end of the SAR the amplifier is saturated (OUT near 0.05 V, the kept code
  has OUT below VGR). When CAL falls, TG1 ties the follower's gate to OUT and the amplifier must
  recover through Cc: V_REF dips to 0.56 V for about 1 us and is within 0.5% 1.9 us after CAL
  falls (scratch trr.sp, tt, power-up with CAL held, then CAL = 0 at 40 us). The gate hold
  removes the long slew from 0 V that F4 feared (about 24 us), not this short one. A 1 or 2 pF
  hold capacitor on GI did not help (the amplifier drives OUT low actively). Options if the
  start-up budget needs it: a finite-gain load on OUT during CAL, or a CAL release in two steps
  (Cc first, gate later), which needs a second control pin.
- The DAC's positive range is 31 LSB (15.7 mV at tt, 15.2 mV in the worst of 10 samples): code 32
  is the zero, so +16 mV is one LSB short by construction. Raw offset sigma is 0.73 mV (10
  samples, tt: dac_zero_mv -1.60..+1.00), so the range is over 20 sigma.
- The IFLAT gate load (about 8 pF) settles within a few us of I_CTAT; the whole-IP startup bench
  is the judge.
- Not run: the crossing of passives against transistors (ss MOS with bcs resistors and the
  reverse): `signoff sim --at` does not reach the process corner.
- amp_ol's idd_amp_ua is 11.8 uA at tt against the 11 uA budget (the copies run above I_U), 17.3
  uA at fast_hot (PTAT bias at 125 C).
