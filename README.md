# GIRDER-VREF

GIRDER-VREF is a 1.0 V current-mode voltage reference for automotive sensor-interface chips, in
IHP SG13G2 (sg13_hv MOS, npn13G2, rppd, cmim), for VDD 2.7 to 3.6 V, -40 to 125 C and 100 uA or
less. A PTAT current and a V_BE/R CTAT current are summed into one rppd resistor, so V_REF rests
on resistor and mirror ratios:

    V_REF = R_OUT * ( (V_BE3 + V_os) / R_CTAT  +  m(TRIM) * V_T ln(8p) / R_PTAT )

The CTAT amplifier's offset V_os is calibrated at every power-up: a StrongARM latch reads the
amplifier, run open loop with both input gates on V_BE3, and a SystemVerilog SAR sets a 6-bit
offset DAC (0.5 mV steps, +-16 mV), closes the loop, holds the code and raises READY.

Status: first cut (schematic). Every block is transistors; nothing is drawn yet.

## Block diagram

```
          VDD                                                           VDDD
           |                                                              |
 +---------+---------+   VBP,VBPC   +------------------------------+       |
 | startup  (OK)     |--- SU ------>| vref_core                    |       |
 +-------------------+              |  Q1:Q2 npn 1:8, NMOS forcing |       |
 | supply_ok (GOOD)  |<-- VBP ------|  pair, cascoded PMOS mirror, |       |
 +-------------------+              |  R_PTAT, Q3 (V_BE3), R_CTAT, |       |
      OK   GOOD                     |  R_OUT                       |       |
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
| TRIM[5:0] | in | VDDD | PTAT trim code, static; 32 = untrimmed; about 1.4 mV a step at 27 C |
| VREF | out | analog | 1.0 V; source resistance about R_OUT (80 kOhm): drives gates only |
| READY | out | VDDD | high once the offset code is held and the loop has settled |
| CAL_SAT | out | VDDD | high if the calibration ended at code 0 or 63 (offset out of range) |

## Status

| Block | Schematic | Block bench | Whole-IP simulation | Layout | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|---|
| vref_core, startup, supply_ok, ptat_trim | first cut | core_start, supply_trip, trim | yes | not yet | not yet | not yet | not yet |
| ctat_amp, ctat_follower | first cut | loop, dac, amp_ol | yes | not yet | - | - | - |
| latch, ls_up, ls_down | first cut | latch, levels | yes | not yet | - | - | - |
| vref_cal (SystemVerilog) | RTL | tests/rtl (Icarus), cal_dig (d_cosim) | yes (d_cosim) | OpenROAD flow not yet | - | - | - |
| Python model | not yet | - | - | - | - | - | - |

## Results

RESULTS_TABLE

## Build and test

    make          # netlists the cells, builds the logic (Icarus image, Yosys netlist, OpenSTA
                  # power) and runs the whole IP at the typical corner: V_REF, start-up time,
                  # offset code, supply current
    make test     # the project's own tests, then `signoff run` on each configuration in signoff/

The project needs the sign-off command `signoff` (on this machine's EDA image), with ngspice 45,
xschem, Icarus Verilog, Yosys and OpenSTA, and the IHP SG13G2 kit under $PDK_ROOT. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failing item
is on the pending list, signoff/pending, which CI prints. `.ci/run` installs what the build uses
and runs `make test`.

## Layout of the repository

| Path | What |
|---|---|
| cells/*.sch | leaf cells, xschem schematics with their sizes explained beside the devices |
| spice/ | hand-written SPICE above the leaves: vref_analog, girder_vref, vref_cal_dig (d_cosim) |
| rtl/ | vref_cal.sv (SAR logic), synth.ys (Yosys), power.tcl (OpenSTA power) |
| benches/ | ngspice decks and command benches; benches/post: scripts that turn runs into figures |
| signoff/ | girder_vref.toml (kind models), the locked limits' copy, bench fragments, pending |
| tests/ | tests of the project's own measurement scripts and the RTL; tests/faults: planted faults |
| docs/ | design notes, the review table, attempts |
