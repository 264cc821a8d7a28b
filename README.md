# GIRDER-VREF

GIRDER-VREF is a 1.0 V current-mode voltage reference for automotive sensor-interface chips, in
IHP SG13G2 (sg13_hv MOS, npn13G2, rppd, cmim), for VDD 2.7 to 3.6 V, -40 to 125 C and 100 uA or
less. A PTAT current and a V_BE/R CTAT current are summed into one rppd resistor, so V_REF rests
on resistor and mirror ratios:

    V_REF = R_OUT * ( (V_BE3 + V_os) / R_CTAT  +  (269 + TRIM) / 128 * V_T ln(8p) / R_PTAT )

with p = 2 (the 1x side of the core runs at twice the current), R_OUT / R_CTAT = 0.955 and
R_OUT / R_PTAT = 16/7. The CTAT amplifier's offset V_os is calibrated at every power-up: a
StrongARM latch reads the amplifier, run open loop with both input gates on V_BE3, and a
SystemVerilog SAR sets a 6-bit offset DAC (0.5 mV steps, +-16 mV), closes the loop, holds the
code and raises READY.

The PTAT core and its resistor array (vref_core) are drawn as one common-centroid layout in Magic
Tcl; every other block is an xschem schematic. Only `SIGNOFF PASS` from `signoff run` is signed
off; the items still open are in signoff/pending.

## Block diagram

```
          VDD                                                           VDDD
           |                                                              |
 +---------+---------+   VBP,VBPC   +------------------------------+       |
 | startup  (OK)     |--- SU ------>| vref_core (drawn)            |       |
 +-------------------+              |  Q1:Q2 npn 12:96, NMOS       |       |
 | supply_ok (GOOD)  |<-- VBP ------|  forcing pair, cascoded PMOS |       |
 +-------------------+              |  mirror, R_PTAT, Q3 (V_BE3), |       |
      OK   GOOD                     |  R_CTAT, R_OUT, dummies      |       |
      |     |                       +--+-----------+-----------+---+       |
      |     |                     VBE3 |       RCT |      VREF |           |
      |     |      +-------------------v-----------v--+        |           |
      |     |      | ctat_amp: PMOS pair, Miller Rz+Cc, |       |           |
      |     |      | offset DAC (IFLAT units), CAL sw.  |       |           |
      |     |      +----------------+-------------------+       |           |
      |     |                   OUT |                           |           |
      |     |      +----------------v-------------------+ ICTAT |           |
      |     |      | ctat_follower: NMOS SF on R_CTAT,  |------>+<-- ptat_trim (PTAT,
      |     |      | PMOS copies, VGR replica, gate hold|       |    6 steered bits) <- TRIM
      |     |      +-------+----------------------------+       |
      |     |        OUT   | VGR                              VREF --> (gates only)
      |     |      +-------v-----+
      |     |      | latch       |-- Q --+
      |     |      | (StrongARM) |<-STROBE----------------+
      v     v      +-------------+       v                |
   ls_down x3 (VDD -> VDDD) ---- OK_D GOOD_D CMP_D ---> vref_cal (SystemVerilog SAR) <-- CLK, RST_N
   ls_up x14 (VDDD -> VDD) <---- OS[5:0], CAL, STROBE, TRIM[5:0]      |--> READY, CAL_SAT
```

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground (VSS shared by the logic) |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| CLK | in | VDDD | 1 MHz calibration clock. It may be stopped after READY: GOOD low (VDD below about 2.4 V) clears READY without it, and the next calibration runs when CLK is back |
| RST_N | in | VDDD | from the chip's power-on reset; each release starts a calibration |
| TRIM[5:0] | in | VDDD | PTAT trim code, static; 32 = untrimmed; about 1.25 mV a step at 27 C |
| VREF | out | analog | 1.0 V; source resistance about R_OUT (80 kOhm): drives gates only |
| READY | out | VDDD | high once the offset code is held and the loop has settled |
| CAL_SAT | out | VDDD | high if the calibration ended at code 0 or 63 (offset out of range) |

## Results

RESULTS_INTRO

| Row (locked) | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
RESULTS_LOCKED

The project's own rows (signoff/parts/rows_review.toml and bench_rules.toml, the answers to the
design reviews in doc/design_review.rst), same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
RESULTS_OWN

The drawn core alone (signoff/vref_core.toml, kind analog, RUN_CORE):

| Item | Result |
|---|---|
RESULTS_CORE

RESULTS_TAIL

## Status

| Block | Schematic | Block bench | Whole-IP simulation | Layout | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|---|
| vref_core | yes | core_alone, core_start, trim | yes (extracted) | layout/vref_core.tcl (Magic) | clean | match | C only, selft=0 (layout/selft0.py) |
| startup, supply_ok, ptat_trim | yes | core_start, supply_trip, trim | yes | not yet | - | - | - |
| ctat_amp, ctat_follower | yes | loop, dac, amp_ol, drift | yes | not yet | - | - | - |
| latch, ls_up, ls_down | yes | latch, levels | yes | not yet | - | - | - |
| vref_cal (SystemVerilog) | RTL | tests/rtl (Icarus), cal_dig (d_cosim) | yes (d_cosim) | OpenROAD flow not yet | - | - | - |
| Python model | not yet | - | - | - | - | - | - |

## Build and test

    make              # netlists, logic, layout and extraction, then the whole IP once at tt
                      # (benches/typical.toml): V_REF, start-up time, offset code, supply current
    make test         # the project's own tests, then `signoff run` on each configuration in signoff/
    make layout       # build/layout/vref_core.gds from layout/vref_core.tcl
    make extracted    # signoff's extraction of the drawn core, with selft=0 on every npn13G2
    make crossings    # the block benches at the crossings of the ranges (doc/crossings.md)

The project needs the sign-off command `signoff` (on this machine's EDA image), with ngspice 45,
xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys and OpenSTA, and the IHP SG13G2 kit
under $PDK_ROOT. The last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off,
and `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which CI
prints. `.ci/run` installs what the build uses, runs `make test` and prints its wall and CPU time.

## Repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics with the reasons for their sizes beside the devices; gen_core_cells.py types out the four regular ones |
| layout/ | vref_core.tcl (Magic), the EXTBlock and selft=0 steps, the rule check (LU.b, wide metal), the layout plot |
| spice/ | hand-written SPICE above the leaves: vref_analog, girder_vref, vref_cal_dig (d_cosim) |
| rtl/ | vref_cal.sv (SAR logic), synth.ys (Yosys), power.tcl (OpenSTA power) |
| benches/ | ngspice decks and command benches; benches/post turns runs into figures; typical.toml for `make` |
| signoff/ | girder_vref.toml (kind models) with the locked limits' copy and its parts, vref_core.toml (kind analog), pending |
| crossings/ | the crossings configuration, outside CI |
| tests/ | tests of the measurement scripts, the rule check, the selft=0 step and the RTL; tests/faults: planted faults |
| doc/ | design notes, layout notes, review table, crossings, attempts |
