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

All figures are **schematic** (kit models, estimated wire loads; nothing is drawn yet), from
the CI signoff run `signoff run signoff/girder_vref.toml` made by `.ci/run` on a clean clone:
run **CI-146ee78**, `.ci/run` on a clean clone of commit 146ee78 (2026-12-25; the commits after it change only documents). A range gives the least and greatest value over the runs a row asks at that
corner (temperatures, mismatch samples). Rows not met yet are in signoff/pending.

| Row (locked) | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| offset_cal: amplifier offset after calibration, 10 mismatch samples | <= 1 mV | 0.030 to 0.298 | 0.050 to 0.615 | 0.014 to 0.388 | met (schematic) |
| vref_spread: 3 sigma / mean at 27 C, 30 samples (sigma/mean) | <= 0.00667 | 0.0046 (30 samples) | 0.0046 (30 samples) | 0.0046 (30 samples) | met (schematic) |
| tc_box: box TC -40 to 125 C at the best trim code | <= 80 ppm/C | 7.17 (code 40) | 6.82 (code 36) | 7.43 (code 43) | met on the schematic; judged on the extracted core later (pending) |
| tc_box_stretch | <= 40 ppm/C (stretch) | 7.17 | 6.82 | 7.43 | met (stretch, gates nothing) |
| psrr_1k: PSRR at 1 kHz | >= 40 dB | 55.0 | 50.2 | 52.9 | met on the schematic; extracted later (pending) |
| startup_time: V_REF within 0.5 % and READY, 10 us ramp, -40/27/125 C | <= 100 us | 76.3 | 78.3 to 81.3 | 75.3 | met (schematic) |
| pm_ctat: phase margin of the CTAT loop | >= 60 deg | 83.7 | 81.2 | 83.7 | met (schematic) |
| idd: supply current incl. latch and logic | <= 100 uA | 60.3 (58.9 analog + 1.48 logic) | - | - | met (schematic + OpenSTA) |
| vref_typ: V_REF, TRIM = 32 | 0.99 to 1.01 V | 1.0052 | - | - | met (schematic) |
| vref_corners: V_REF at -40/27/125 C | 0.96 to 1.04 V | 1.0004 to 1.0065 | 1.0062 to 1.0092 | 0.9967 to 1.0045 | met (schematic) |
| core_start: core settling after 10 us and 1 ms ramps, -40/27/125 C | <= 20 us | 0 to 9.05 | 0 to 11.15 | 0 to 7.97 | met (schematic) |
| model_track: model against transistors | <= 3 mV | not yet | not yet | not yet | pending: no model |
| logic_bench / logic_reset: Icarus bench failures / unknown outputs | 0 / 0 | 0 / 0 | - | - | met |
| flow_setup / flow_hold / flow_route | >= 0 ns / >= 0 ns / 0 | not yet | - | - | pending: no flow script |

The project's own rows (signoff/parts/rows_review.toml; answers to the design review, see
docs/design-review.md), same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| cal_code: offset code, -40/27/125 C | 1 to 62 | 32 | 32 | 32 |
| logic_input_max: margin to VDDD + 0.1 V | >= 0 mV | 49.8 to 98.7 | 25.0 to 99.1 | 51.5 to 98.1 |
| good_rise / good_fall: VDD at GOOD's trips, -40/27/125 C | 2.4-2.7 V / 2.2-2.6 V | 2.51-2.53 / 2.40-2.42 | 2.52-2.54 / 2.42-2.44 | 2.50-2.52 / 2.40-2.41 |
| trim_span_lo / trim_span_hi at 27 C | -60..-40 / 40..60 mV | -45.5 / +44.3 | -45.3 / +44.1 | -45.6 / +44.3 |
| trim_mid_step: TRIM 31 to 32 at 27 C | 0.5 to 2.5 mV | 1.24 | 1.22 | 1.26 |
| dac_lsb / dac_range_neg / dac_range_pos | 0.45-0.55 / >= 15.5 / >= 15 mV | 0.506 / 16.2 / 15.7 | 0.512 / 16.4 / 15.9 | 0.514 / 16.4 / 15.9 |
| ramp_1ms_vref / ramp_1ms_code: VDD ramp of 1 ms | 0.99-1.01 V / 1-62 | 1.00506 / 32 | - | - |
| late_vdd_vref / late_vdd_code: VDD 50 us after VDDD and RST_N | 0.99-1.01 V / 1-62 | 1.0052 / 32 | - | - |
| dip_ready_low / dip_recalibrates / dip_vref: VDD dip to 2.0 V | <= 1 us / >= 172 us / 0.99-1.01 V | 0.78 / 238.3 / 1.0052 | - | - |
| clkstop_ready_low / clkstop_recalibrates / clkstop_vref | <= 1 us / >= 230 us / 0.99-1.01 V | 0.56 / 293.3 / 1.0052 | - | - |
| cal_sign: correction against +5 mV and -5 mV put in | 9 to 11 LSB | 10 and 10 (codes 22, 42) | - | - |

Planted fault: tests/faults/trim_bit5_shunt.patch (bit 5's shunt of the trim divider drawn as
one device) is caught by trim_mid_step. CI wall time: 48 minutes (2912 s, run CI-146ee78) (over the 30-minute aim: about 46
whole-IP transients of 5 minutes each on one thread, and a 1 ms ramp run of about 25 minutes).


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
