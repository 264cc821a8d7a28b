# GIRDER-VREF

GIRDER-VREF is a 1.0 V current-mode voltage reference for automotive sensor-interface chips, in
IHP SG13G2 (sg13_hv MOS, npn13G2, rppd, cmim), for VDD 2.7 to 3.6 V, -40 to 125 C and 100 uA or
less. A PTAT current and a V_BE/R CTAT current are summed into one rppd resistor, so V_REF rests
on resistor and mirror ratios:

    V_REF = R_OUT * ( (V_BE3 + V_os) / R_CTAT  +  (269 + TRIM) / 128 * V_T ln(8p) / R_PTAT )

with p = 4 (the 1x side of the core runs at four times the current, so V_T ln(8p) = V_T ln 32),
R_OUT / R_CTAT = 0.955 and R_OUT / R_PTAT = 16/8.75. The CTAT amplifier's offset V_os is calibrated at every power-up: a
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
 +-------------------+              |  Q1:Q2 npn 16:128, NMOS      |       |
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
| CLK | in | VDDD | 1 MHz calibration clock. It may be stopped after READY: GOOD low (VDD below about 2.43 V) clears READY without it, and the next calibration runs when CLK is back |
| RST_N | in | VDDD | from the chip's power-on reset; each release starts a calibration |
| TRIM[5:0] | in | VDDD | PTAT trim code, static; 32 = untrimmed; about 1.25 mV a step at 27 C |
| VREF | out | analog | 1.0 V; source resistance about R_OUT (80 kOhm): drives gates only |
| READY | out | VDDD | asserted once the offset code is held and the loop is closed; V_REF can still be settling (datasheet, Limitations) |
| CAL_SAT | out | VDDD | high if the calibration ended at code 0 or 63 (offset out of range) |

## Results

Figures are from **run CI-4f4616c**: `.ci/run` on a clean clone of commit 4f4616c, which ran
`signoff run` on the three configurations, girder_vref_sequencing beside the other two. Every
whole-IP bench simulated the drawn core as extracted (capacitance only, selft=0, dummies left out)
and the other blocks as schematics; signoff's own tables call these runs "schematic". A range gives
the least and greatest value over the runs that a row asks at that corner (temperatures, mismatch
samples, supply ends). The girder_vref configuration ended SIGNOFF OPEN, with every failing item
(vref_close, noise_wideband, noise_lowfreq, line_reg, psrr_60db) on the pending list and every
planted fault caught; girder_vref_sequencing and vref_core ended SIGNOFF PASS.

| Row (locked) | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| offset_cal: amplifier offset after calibration, 10 mismatch samples | <= 1 mV | 0.102 to 0.431 | 0.015 to 0.413 | 0.031 to 0.381 | met |
| vref_spread: sigma/mean at 27 C, 30 samples | <= 0.00667 | 0.00418 | 0.00416 | 0.00420 | met |
| tc_box: box TC -40 to 125 C at the best trim code | <= 80 ppm/C | 7.71 (code 32) | 7.71 (code 28) | 6.91 (code 34) | met |
| tc_box_stretch | <= 40 ppm/C | 7.71 | 7.71 | 6.91 | met (stretch) |
| psrr_1k: PSRR at 1 kHz | >= 40 dB | 55.7 | 51.5 | 56.0 | met |
| startup_time: V_REF within 0.5% and READY, 10 us ramp, -40/27/125 C | <= 100 us | 43.3 | 46.3 to 47.3 | 41.3 to 42.3 | met |
| pm_ctat: phase margin of the CTAT loop | >= 60 deg | 83.1 | 80.6 | 83.2 | met |
| idd: supply current with latch and logic, including the benches' VREF load device biased from VDD | <= 100 uA | 67.7 | - | - | met |
| vref_typ: V_REF, TRIM = 32 | 0.99 to 1.01 V | 1.0002 | - | - | met |
| vref_corners: V_REF at -40/27/125 C | 0.96 to 1.04 V | 0.9989 to 1.0002 | 1.0018 to 1.0052 | 0.9955 to 0.9974 | met |
| core_start: core settling after 10 us and 1 ms ramps, -40/27/125 C | <= 20 us | 0 to 12.6 | 0 to 16.1 | 0 to 11.7 | met |
| model_track: model against transistors, -40 to 125 C | <= 3 mV | 0.106 | 0.109 | 0.113 | met |
| logic_bench / logic_reset: Icarus bench failures / unknown outputs | 0 / 0 | 0 / 0 | - | - | met |
| flow_setup / flow_hold: worst slack, slow and fast Liberty, 5% derate | >= 0 ns | 479.30 / 0.109 | - | - | met |
| flow_route: violations after detailed routing | 0 | 0 | - | - | met |

The project's own rows (signoff/parts: rows_review.toml, rows_noise.toml, rows_latch.toml,
rows_headroom.toml, rows_supply.toml, bench_matching.toml, bench_model.toml, bench_rules.toml, bench_npn.toml,
and rows_sequencing.toml in girder_vref_sequencing.toml; doc/design_review.rst maps them to the
review's findings), same run:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| startup_fast: start-up as startup_time, -40/27/125 C | <= 50 us | 43.3 | 46.3 to 47.3 | 41.3 to 42.3 | met |
| headroom_mv: least \|V_DS\| - V_DSsat of every mirror, cascode and bias device, VDD 2.7 and 3.6 V | >= 100 mV | 164.2 to 166.0 | 127.6 to 138.0 | 141.5 to 188.3 | met |
| line_reg: V_REF from VDD 2.7 to 3.6 V, DC, 27 C | <= 0.5 mV/V | 1.44 | 1.46 | 1.43 | missed, pending (three attempts) |
| psrr_60db: PSRR at 1 kHz | >= 60 dB | 55.7 | 51.5 | 56.0 | missed, pending (three attempts) |
| match_* (10 rows): centroid distance of each matched group (npn, resistors, mirror, cascodes, NMOS pair) / metal over a unit against another of its group | <= 0.05 um / <= 0.01 um2 | 0 / 0 | - | - | met |
| latch_offset_sigma / latch_offset_max: latch input offset at 1.6 V, 30 samples | <= 10 mV / within +-30 mV | 7.11 / -14.4 to 15.2 | 6.90 / -13.7 to 14.7 | 7.63 / -14.1 to 15.4 | met |
| cal_code: offset code, -40/27/125 C | 1 to 62 | 32 | 32 | 32 | met |
| logic_input_max: margin to VDDD + 0.1 V | >= 0 mV | 37.1 to 98.0 | 24.4 to 98.7 | 52.2 to 97.2 | met |
| good_rise / good_fall: VDD at GOOD's trips, -40/27/125 C | 2.4-2.7 / 2.2-2.6 V | 2.545-2.549 / 2.422-2.427 | 2.555-2.566 / 2.434-2.446 | 2.536-2.539 / 2.414-2.417 | met |
| trim_span_lo / trim_span_hi at 27 C | -60..-40 / 40..60 mV | -44.4 / +43.2 | -44.3 / +43.1 | -44.5 / +43.3 | met |
| trim_mid_step: TRIM 31 to 32 at 27 C | 0.5 to 2.5 mV | 1.21 | 1.19 | 1.23 | met |
| dac_lsb / dac_range_neg / dac_range_pos | 0.45-0.55 / >= 15.5 / >= 15 mV | 0.507 / 16.0 / 16.0 | 0.517 / 16.3 / 16.3 | 0.509 / 16.0 / 16.0 | met |
| tc_code_typ / tc_vref_typ: best trim code and V_REF at it, tt | 28 to 36 / 0.995 to 1.005 V | 32 / 1.0002 | - | - | met |
| tc_code: best trim code | 8 to 55 | 32 | 28 | 34 | met |
| offset_drift: offset at -40 and 125 C, code held from 27 C, 10 samples | <= 1 mV | 0.080 to 0.302 | 0.085 to 0.285 | 0.082 to 0.338 | met |
| model_vref_27: the model's V_REF at 27 C at its best code | 0.99 to 1.01 V | 0.9989 | 0.9989 | 1.0002 | met |
| noise_floor / noise_resistors: 10 Hz-100 kHz noise, rppd share | >= 10 uV / >= 10 uV | 64.8 / 56.3 | 60.5 / 51.3 | 70.7 / 61.5 | met |
| noise_wideband: V_REF noise 10 Hz to 100 kHz (estimate from .noise) | <= 50 uV | 64.8 | 60.5 | 70.7 | missed, pending |
| noise_lowfreq: V_REF noise 0.1 to 10 Hz (estimate from .noise) | 0.1 to 20 uV | 29.1 | 24.3 | 37.2 | missed, pending |
| vref_close: least V_REF after CAL falls over final V_REF | >= 0.98 | 0.463 to 0.850 | 0.444 to 0.823 | 0.486 to 0.873 | missed, pending (three attempts) |
| ramp_1ms_vref / ramp_1ms_code: VDD ramp of 1 ms, judged at 850 us | 0.99-1.01 V / 1-62 | 1.0000 / 32 | - | - | met |
| late_vdd_vref / late_vdd_code: VDD 50 us after VDDD and RST_N | 0.99-1.01 V / 1-62 | 1.0002 / 32 | - | - | met |
| dip_ready_low / dip_recalibrates / dip_vref: VDD dip to 2.0 V | <= 1 us / >= 145 us / 0.99-1.01 V | 0.73 / 149.3 / 1.0002 | - | - | met |
| clkstop_ready_low / clkstop_recalibrates / clkstop_vref | <= 1 us / >= 163 us / 0.99-1.01 V | 0.56 / 163.3 / 1.0002 | - | - | met |
| cal_sign: correction against +5 mV and -5 mV put in | 9 to 11 LSB | 10 and 10 | - | - | met |
| lu_b / metal_wide: own rule check of the drawn core | 0 / 0 | 0 / 0 | - | - | met |
| npn_diode: npn13G2 of the analog blocks with the collector off the base (of 201) | 0 | 0 | - | - | met |

The recalibration bounds come from the logic's counts: READY rises on the 29th clock edge after
GOOD returns (dip) or the clock returns (clkstop), so not before 117 + 28 and 135 + 28 us.

The long spread record, outside CI (`make spread-long`, doc/spread-long.md, on commit 435f372's
circuit, extracted core, seeds CI does not use): sigma/mean 0.00406 at tt over 200 draws, 0.00400
at slow_cold and 0.00452 at fast_hot over 100, against the 0.0045 aimed at; fast_hot misses it by
0.5 %, within one standard error (about 7 %), and stays on the pending list (design notes, A13).

GOOD's trips with mismatch, outside CI (doc/crossings.md, schematic core): with the first sizes
of supply_ok's comparator GOOD never rose in 5 of 220 draws at ff_hot_low on that corner's 2.7 V
supply. With the present sizes every one of 55 draws at ss_hot and 55 at ff_hot_low rose, at
2.412 to 2.690 V with sigma 44 to 46 mV, but three sigma still reach 2.395 and 2.694 V. This is
on the pending list as good_trip_margin (design notes, A15).

The drawn core alone (signoff/vref_core.toml, kind analog, same run):

| Item | Result |
|---|---|
| DRC (kit's KLayout deck) | 0 errors |
| LVS (Magic and Netgen) | match: 234 devices (parallel units merged) and 8 ports |
| Area | 61,585 um2 (286 x 215 um) |
| core_dvbe: dV_BE / V_T of Q1:Q2 (tt / slow_cold / fast_hot) | 3.548 / 3.508 / 3.609, limit 3.38 to 3.69 (ln 32 = 3.47) |
| Planted layout fault rctat_dummy_strapped | caught by lvs |
| Verdict | SIGNOFF PASS |

Planted faults, each caught in the same run: trim_bit5_shunt (bit 5's shunt of the trim divider
drawn as one device, caught by trim_mid_step), ictat_copy_finger (the follower's copy into VREF
one finger short, caught by the model's model_vref_27), sar_last_bit_kept (the SAR's last step
keeps bit 0 when cmp = 1, caught by logic_bench), strobe_early (the strobe one cycle early,
caught by logic_bench), q1_q2_swap (one Q1 unit swapped with the Q2 unit beside it in the
drawing, every connection kept, caught by match_npn_centroid) and rctat_dummy_strapped (an end
dummy resistor strapped into R_CTAT, caught by LVS).

The calibration logic takes 29 clock cycles from the later of RST_N and GOOD to READY (doc/logic.md).
Through the stock flow it is 127 cells on a die of 99.5 x 99.5 um (doc/flow.md, `signoff sim`
of the flow bench, not the CI run). The model's long records (`make model-sweeps` on commit
435f372, model, not CI): the V_REF spread over 1000 draws of the fitted mismatch terms is
sigma/mean 0.00329 to 0.00331, and the trim step 1.20 to 1.41 mV over all 64 codes
(doc/model.md). The datasheet (doc/datasheet.md) has the curves.

CI time: run CI-4f4616c took 2100 s (35 minutes) on 8 cores and 12,614 s of CPU (210 core-minutes), over the 30 minutes and 160 core-minutes aimed at. On a 2-core machine it would take, by its CPU time alone, about 105 minutes, under the 120-minute limit there. Runs of one circuit have differed by a third in CPU time (doc/attempts/ci-time.md). The start-up samples run with trtol 1 until READY and gmin 1e-15, and supply_trip, trim and core_start with gmin 1e-15 and cshunt 1e-17, against the npn13G2 stalls (design notes, T23 and T24).

## Status

| Block | Schematic | Benches in CI | Whole-IP simulation | Layout | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|---|
| vref_core | yes | core_alone, core_start, trim, headroom, line_reg, matching (the drawn GDS) | yes (extracted) | layout/vref_core.tcl (Magic) | clean | match | C only, selft=0 (layout/selft0.py) |
| startup, supply_ok, ptat_trim | yes | core_start, supply_trip, trim | yes | not yet | - | - | - |
| ctat_amp, ctat_follower | yes | loop, dac, drift (amp_ol in `make crossings` only) | yes | not yet | - | - | - |
| latch, ls_up, ls_down | yes | latch_offset (latch and levels in `make crossings` only) | yes | not yet | - | - | - |
| vref_cal (SystemVerilog) | RTL | logic (tests/rtl, Icarus), flow | yes (d_cosim) | stock OpenROAD flow (flow/) | density rules only (stock deck) | not run | OpenRCX |
| Python model | model/girder_vref.py | model (DC block decks) | its check sweep (extracted core) | - | - | - | - |
| V_REF noise | - | noise (.noise after the DC search, an estimate) | - | - | - | - | - |

## Build and test

    make              # netlists, logic, layout and extraction, then the whole IP once at tt
                      # (benches/typical.toml): V_REF, start-up time, offset code, supply current
    make test         # the project's own tests, then `signoff run` on each configuration in signoff/
                      # (girder_vref_sequencing.toml beside the others, with two cores of its own)
    make layout       # build/layout/vref_core.gds from layout/vref_core.tcl
    make extracted    # signoff's extraction of the drawn core, with selft=0 on every npn13G2
    make crossings    # the block benches at the crossings of the ranges (doc/crossings.md)
    make model-sweeps # the model bench at each corner, then the model's long records as CSV
                      # in build/model/sweeps/ (doc/model.md)
    make spread-long  # V_REF's spread over 400 mismatch draws on seeds CI does not use
                      # (200 at tt, 100 at slow_cold and fast_hot), written to doc/spread-long.md
    make datasheet-plots RUN=build/signoff/girder_vref   # doc/img/*.png from a finished run
                      # and the model's sweeps in build/model/sweeps (PLOTS=psrr,noise picks some)
    make flow         # the calibration logic through the kit's stock OpenROAD flow into build/flow

The project needs the sign-off command `signoff` (on this machine's EDA image), with ngspice 45,
xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys and OpenSTA, OpenROAD-flow-scripts
in $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the
verdict: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is on
the pending list, signoff/pending, which CI prints. `.ci/run` installs what the build uses, runs
`make test` and prints its wall and CPU time.

## Repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics with the reasons for their sizes beside the devices; gen_core_cells.py types out the four regular ones |
| layout/ | vref_core.tcl (Magic), the EXTBlock and selft=0 steps, the rule check (LU.b, wide metal), the matching check (centroids and metal over the units of each matched group), the layout plot |
| spice/ | hand-written SPICE above the leaves: vref_analog (its blocks in vref_blocks, whose ports carry the benches' test points), girder_vref, vref_cal_dig (d_cosim) |
| model/ | the Python model of V_REF (girder_vref.py) and its long records (sweeps.py) |
| rtl/ | vref_cal.sv (SAR logic), synth.ys (Yosys), power.tcl (OpenSTA power) |
| flow/ | the logic through the kit's stock OpenROAD flow: flow.py, config.mk, constraint.sdc (doc/flow.md) |
| benches/ | ngspice decks and command benches; benches/post turns runs into figures; typical.toml for `make` |
| signoff/ | girder_vref.toml (kind models) with the locked limits' copy and its parts, girder_vref_sequencing.toml (the supply and clock sequencing cases at tt, run beside it), vref_core.toml (kind analog), pending |
| crossings/ | the crossings configuration, outside CI |
| tests/ | tests of the measurement scripts, the flow's report readers, the rule check, the selft=0 step and the RTL; tests/faults: planted faults |
| doc/ | datasheet, design notes, layout notes, the model, the logic's flow, benches, review table, crossings, attempts; plots.py and img/, the datasheet's curves |
