## Where VDD reaches V_REF

This analysis was made at commit 16b5e03, on the core of Q1:Q2 = 12:96 units with the cascode
bias from MNS. The core of 16:128 units keeps the same path (MN2's drain on VBP) and reads 1.44 /
1.46 / 1.43 mV/V and 55.7 / 51.5 / 56.0 dB at tt / slow_cold / fast_hot (README, Results); the
attempts at mending it are in doc/attempts/line-reg.md.

V_REF is R_OUT times the sum of two currents into VREF: ptat_trim's copies of the core's unit
current I_U (5.01 uA at TRIM 32, tt, 27 C) and the follower's copy of V_BE3 / R_CTAT (7.55 uA).
The supply reaches V_REF wherever one of those currents, or V_BE3 itself, depends on VDD. The line
regulation bench and the psrr bench give the totals below. The tables after them split the totals
by block and, inside the core, by device. Every figure in this section is schematic for the
undrawn blocks and the extraction for the core, at commit 16b5e03.

| Corner | line_reg_mv_v (27 C) | V_REF at 2.7 V | V_REF at 3.6 V | psrr_db (own temperature) |
|---|---|---|---|---|
| tt | 1.84 | 1.00048 V | 1.00214 V | 54.3 |
| slow_cold | 1.87 | 1.00553 V | 1.00721 V | 49.8 |
| fast_hot | 1.84 | 0.99740 V | 0.99906 V | 52.5 |

Both come from `signoff sim signoff/girder_vref.toml line_reg --corner C --samples 0` and the same
for psrr. The local slope falls as VDD rises (2.9 mV/V at 2.7 V, 1.4 mV/V at 3.6 V at tt), so the
low end of the range weighs most in the row's figure.

### How the split was made

A scratch deck instantiates vref_blocks from spice/vref_analog.spice as the DC benches do (the SAR
search in DC at the corner's VDD, the code held, CAL low, the loop closed, the bench's load on
VREF) with every block on a supply source of its own: the core, ptat_trim, startup, supply_ok,
ctat_amp, ctat_follower, the latch and the 14 ls_up cells. Ammeters sit in the follower's copy, in
ptat_trim's output and in R_CTAT. An AC analysis from one source at a time gives its transfer to
V_REF at 0.01 Hz (the DC sensitivity) and at 1 kHz. The transfers add up to the transfer from VDD
with every path open to within 0.01 %.

A block that mirrors the core's VBP and VBPC takes them through an E source referred to its own
supply (VBP of the block = VBP - VDD of the core + VDD of the block). A block's step then moves
only that block, and the core's step moves every V_SG that the core sets, as in the product. A
first split without this put ptat_trim's gates on the core's VBP while its sources moved, which
read +56 and -56 mV/V for the trim and for its wells, two numbers that only cancel.

### Per block

DC sensitivity dV_REF/dVDD in mV/V at the psrr bench's operating point (each corner at its own
VDD and temperature):

| Path | tt, 3.3 V, 27 C | slow_cold, 2.7 V, -40 C | fast_hot, 3.6 V, 125 C |
|---|---|---|---|
| vref_core (with the bias it sets in every block) | 1.455 | 2.889 | 1.226 |
| ptat_trim (its own output conductance) | 0.055 | 0.062 | 0.063 |
| ctat_follower | 0.022 | 0.008 | 0.832 |
| startup | 0.001 | 0.001 | 0.003 |
| supply_ok | 0.002 | 0.002 | 0.002 |
| ctat_amp | 0.001 | 0.001 | 0.000 |
| ls_up (14 cells) | 0.000 | 0.000 | 0.002 |
| latch | 0.000 | 0.000 | 0.000 |
| wells of ptat_trim's steering switches | -0.008 | -0.009 | -0.008 |
| VDD, every path | 1.528 | 2.954 | 2.122 |

PSRR at 1 kHz of each path, in dB, with |dV_REF/dVDD| in mV/V in parentheses. The paths add as
phasors. The core's path is nearly in phase with VDD and the start-up cell's in quadrature.

| Path | tt | slow_cold | fast_hot |
|---|---|---|---|
| vref_core | 56.3 (1.527) | 50.6 (2.939) | 57.8 (1.292) |
| startup | 64.3 (0.610) | 63.8 (0.647) | 64.9 (0.567) |
| ctat_follower | 82.8 (0.073) | 81.6 (0.083) | 61.6 (0.834) |
| ptat_trim | 85.2 (0.055) | 84.1 (0.062) | 83.9 (0.064) |
| the bench's load on VREF | 96.8 (0.014) | 95.7 (0.016) | 97.5 (0.013) |
| wells of ptat_trim's steering switches | 102.4 (0.008) | 100.8 (0.009) | 102.4 (0.008) |
| supply_ok, ctat_amp, ls_up, latch | 111 or more | 111 or more | 111 or more |
| VDD, every path | 54.3 (1.921) | 49.8 (3.225) | 52.5 (2.377) |

At the line_reg row's own condition (27 C, the code found at the corner's VDD) the local slopes
are, in mV/V at VDD 2.7, 3.15 and 3.6 V:

| Process | vref_core | ctat_follower | ptat_trim | Every path |
|---|---|---|---|---|
| tt | 2.86, 1.64, 1.21 | 0.01, 0.01, 0.16 | 0.08, 0.06, 0.05 | 2.93, 1.70, 1.41 |
| slow_cold (ss, wcs) | 2.97, 1.66, 1.21 | 0.01, 0.01, 0.12 | 0.08, 0.06, 0.05 | 3.05, 1.73, 1.38 |
| fast_hot (ff, bcs) | 2.80, 1.64, 1.21 | 0.01, 0.01, 0.20 | 0.07, 0.06, 0.05 | 2.87, 1.70, 1.46 |

Their average over the range (Simpson's rule) is 1.86, 1.89 and 1.85 mV/V, against 1.84, 1.87
and 1.84 mV/V from the bench.

The core's path is the unit current itself: I_U rises 0.34 %/V at tt (0.89 %/V at slow_cold,
0.22 %/V at fast_hot), and ptat_trim passes that rise to V_REF (1.37 of the 1.53 mV/V at tt).
V_BE3 on its unit copy adds 0.09 mV/V through the follower. The follower's own
path is its ICTAT copy at the knee of its self-biased cascode at fast_hot (design review, finding
H3). The start-up cell's path at 1 kHz is the gate of its pull-down MPD (0.3u/200u on VBP): its
60 um2 of gate to VSS draw a current from the core's diode side as VBP follows VDD, and the copies
of VBP lose it. With MPD's gate held off VDD the 1 kHz transfer at tt falls from 1.92 to 1.62 mV/V
(its quadrature part from 1.13 to 0.52 mV/V).

### Inside the core

A deck of the extracted core with its start-up cell (RCT and VREF on fixed sources, the drop
across R_PTAT read) gives I_U's sensitivity with one device terminal at a time made to keep its
V_DS while VDD moves (an E source in series with the terminal):

| I_U's sensitivity in %/V | tt | slow_cold | fast_hot |
|---|---|---|---|
| as built | 0.344 | 0.892 | 0.215 |
| MN2's drain (on VBP) held | 0.004 | 0.011 | 0.003 |
| MC1A and MC1B's drains (on SU) held | 0.340 | 0.882 | 0.212 |
| MNS's drain (on VBPC), MC3's drain (on VBE3) or the start-up injector's gate held | within 2 % of as built | within 2 % | within 2 % |

MN2, the forcing pair's copy side, has its drain on VBP, which follows VDD. Its V_DS moves one
volt for every volt of VDD, and that drain conductance is 98.5 to 98.8 % of the core's supply
path. The unit-to-cascode nodes follow VDD to within 2.8 mV/V (n2) and 3.2 mV/V (n3), with VBPC
4.4 mV/V off. The reference unit and its copies move together: units whose V_SD was made to move a
whole volt per volt of VDD, as a test, changed I_U's sensitivity by 4 % only. MNS and VBPC matter
only where the bias leaves saturation (below).

### Bulk connections

Every PMOS well is on its block's VDD. Where the source is VDD or a node that follows VDD (units,
cascodes, stacked M-2M devices), well and source move together and the body effect does not
change. Only the trim's steering switches (sources near V_REF + V_SG) and the follower's
gate-hold switches see V_SB follow VDD. Their wells, stepped alone, give -0.008 mV/V at tt
(-0.009 and -0.008 mV/V at slow_cold and fast_hot) and 102 dB at 1 kHz, which is 0.5 % of the
total and of the opposite sign. The bulk path needs no change.

### The change that would close the rows

Three changes, each on a path of the tables above, were tried on a scratch copy of the netlists
(the extracted core edited as text) and were not committed.

1. **An NMOS cascode on MN2.** MNC2, hv NMOS 40u/4u, between VBP and MN2's drain, with its gate at
   SU + I_U R_C. One of the two units into SU (MC1B's drain) passes through R_C = 100 kOhm (20 rppd
   units of the core's kind) before SU, so SU keeps its 2 I_U, and while the core is off the gate
   is at SU and the core still starts. MN2's V_DS is then 0.16 to 0.27 V and the cascode's 0.15
   V or more at the six points tried (ss at -40 and 125 C and ff at 125 C at 2.7 V, ff at
   -40 and 125 C at 3.6 V, and tt). I_U's sensitivity falls 26 to 31 times at tt, slow_cold and
   fast_hot, and 3 to 4 times at 125 C and 2.7 V.
2. **MPD's gate on VBPC instead of VBP** (the start-up cell gets a VBPC port). The start-up
   path at 1 kHz falls from 0.61 to 0.003 mV/V. VBPC is lower than VBP, so MPD pulls less and DET
   sits higher once the core runs.
3. **R_B of the follower 67 kOhm instead of 34 kOhm** (rppd 1u/260u), as finding H3 asks: the
   follower's path at fast_hot falls from 0.83 to 0.34 mV/V in DC.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| line_reg (27 C), mV/V, as built / changed | 1.84 / 0.11 | 1.87 / 0.12 | 1.84 / 0.11 |
| PSRR at 1 kHz, dB, as built / changed | 54.3 / 66.2 | 49.8 / 64.8 | 52.5 / 64.2 |
| V_REF at TRIM 32, psrr operating point, V | 1.00171 / 0.99899 | 1.00306 / 1.00110 | 0.99724 / 0.99441 |
| core_start t_settle_us, 10 us ramp, own temperature | 13.6 / 12.3 | 17.1 / 16.0 | 6.0 / 9.3 |

The line_reg figures are V_REF's change between the operating points at 2.7 and 3.6 V. After a
1 ms ramp the core still settles before the ramp ends (slow_cold, -40 C). At ss, 125 C (a temperature the core_start row also
asks) t_settle_us goes from 17.0 to 18.1 us. Each change is needed for 60 dB at some corner: with
the cascode alone (R_C 150 kOhm) PSRR at tt is 59.3 dB (MPD's path), and with the cascode and
MPD's gate it is 59.9 dB at fast_hot (the follower's path). What remains at 1 kHz is the core's own VSS-referred
capacitance on VBP (wiring, the cascode's drain, 0.33 to 0.45 mV/V) and the follower (0.08 to
0.35 mV/V).

A 150 kOhm R_C gave 0.10 mV/V and the same PSRR within 0.1 dB at the three corners, but MNC2
then leaves saturation at 125 C and 2.7 V and makes the core's path 1.6 to 2.2 times larger
there. At ss, 125 C and 2.7 V (not a row) the changed circuit still reads -1.72 mV/V against
+0.79 mV/V as built: VBPC follows VDD only 0.36 V/V there, so the trim's cascodes move with VDD,
and with the core's own path gone that term is left (design review, finding H2). H2's cascode bias from a unit copy must come with the cascode, and it would also
give MNC2 more room at 125 C and 2.7 V. Not checked yet on the changed circuit: the loop's phase
margin with the new R_B, noise, the spread and the whole-IP start-up.
