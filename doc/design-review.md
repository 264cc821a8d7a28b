# GIRDER-VREF review table

One line per finding of the design review of the plan (findings F1 to F10, in "GIRDER-VREF design
review of the plan") and per case of the second review (cases R2.1 and R2.2), naming the bench,
row or test that answers it and its status in the CI signoff run on the schematic (run CI-146ee78:
`.ci/run` on a clean clone of commit 146ee78, see the README; the offset, spread and 1 ms ramp
figures are from it). Rows named
here are in signoff/girder_vref.limits.toml (locked) or signoff/parts/rows_review.toml (the
project's own). "Met" means met in the run that the last column names, at the corners and
temperatures that the row asks; what was not run is said.

| # | Finding (short) | What answers it | Bench, row or test | Status (CI signoff run, schematic) |
|---|---|---|---|---|
| F1 | Parking the follower clamps the latch's input; shorting the amplifier's input pins loads Q3 | ctat_follower holds its gate at VGR through a transmission gate during CAL; ctat_amp moves its inverting input transistor's gate to INP inside the cell, the pins stay apart; the latch compares OUT with VGR | startup prints code, latch_ones and latch_zeros; rows offset_cal, cal_code | met: offset_cal worst 0.62 mV of 30 samples (tt, slow_cold, fast_hot); codes 28 to 34, never 0 or 63; latch decisions both ways in every run (e.g. 5 ones, 1 zero at tt); cal_code met at every corner and temperature |
| F2 | The DAC step follows temperature and the SAR truncates | DAC units from IFLAT (CTAT + PTAT, flat), weak-inversion pair on a PTAT tail; a half unit moves sides during CAL (effective code - 0.5) so the SAR rounds | dac bench at every corner: rows dac_lsb, dac_range_neg, dac_range_pos; dac prints cal_shift_lsb; offset_cal | met at every corner: dac_lsb 0.506 to 0.514 mV, reach -16.2 to -16.4 mV and +15.7 to +15.9 mV, cal_shift_lsb -0.50; the drift bench is not built (pending key dac_drift_bench) |
| F3 | Calibration can run while VDD is too low | supply_ok (GOOD above about 2.5 V, hysteresis, flat threshold); the logic waits for OK and GOOD, drops READY and starts again when GOOD falls; ls_down reads an absent VDD as 0 | startup with a 1 ms VDD ramp (rows ramp_1ms_vref, ramp_1ms_code), with VDD 50 us after VDDD and RST_N (late_vdd_vref, late_vdd_code), with a dip to 2.0 V (dip_ready_low, dip_recalibrates, dip_vref) | met at tt: late VDD READY at 126 us, V_REF 1.0052 V; dip: READY high 0.78 us while VDD was under 2.3 V (row max 1 us), READY again at 238 us, V_REF 1.0052 V; 1 ms ramp: READY at 828.254 us (VDD about 2.7 V), code 32, V_REF 1.00506 V |
| F4 | Slewing the parked gate after CAL threatens 100 us | the gate is held at VGR during CAL, so the loop closes without the slew from 0 V; a short recovery of the saturated amplifier remains (about 2 us, design notes, open items) | startup_time at every corner and -40/27/125 C | met: t_start_us 75.3 to 82.3 us at every corner and temperature, mismatch samples included (limit 100) |
| F5 | OK crosses from VDD to VDDD with no level shifter | ls_down on Q, OK and GOOD; two-flop synchronisers in vref_cal | startup prints vmax_logic_in_v; row logic_input_max (margin to VDDD + 0.1 V) at every corner and temperature | met: least margin 25.0 mV (slow_cold, -40 C), highest logic input 1.25 V at tt |
| F6 | The comparator's sign is tested only against a model | cmp = 1 means OUT above VGR and clears the trial bit, fixed at the pin; the Icarus bench's model uses the same meaning | sign bench: +5 mV and -5 mV put in at the amplifier's input, row cal_sign (correction 10 LSB opposite, within 1); logic_bench | met at tt: +5 mV ends at code 22, -5 mV at code 42 (10 LSB opposite each); logic_bench 0 failures |
| F7 | idd leaves out the logic | idd_ua = the supplies' current in the whole-IP run + logic_ua from OpenSTA's report_power on the Yosys netlist (typical Liberty, 1 MHz) | startup prints idd_analog_ua and idd_logic_ua; row idd | met at tt: idd_ua 60.3 uA = 58.9 uA analog + 1.48 uA logic (limit 100) |
| F8 | The spread budget is too thin for a 30-sample sigma | 1x side at twice the current (dV_BE = V_T ln 16), Q1:Q2 = 12:96, forcing pair 7200 and 3600 um2, Q3 of 8 units | vref_spread, 30 samples at each corner | met: sigma/mean 0.0046 (tt), 0.0047 (slow_cold), 0.0046 (fast_hot) against 0.00667, 30 samples each |
| F9 | CI time rests on an unmeasured whole-IP transient | selft=0 on all 130 npn13G2 instances with the reason beside them; the run times are measured | CI wall time in the README; one slow_cold startup run's time in the closing note | measured: one slow_cold startup run took 300 s with eight runs sharing eight cores (it took about 1090 s before rshunt, design notes T3); CI wall time in the README (about an hour, over the 30-minute aim) |
| F10 | startup_time skipped tt at 27 C | the locked rows run at -40, 27 and 125 C at every corner | startup_time, vref_corners | met: startup_time and vref_corners at -40, 27 and 125 C at every corner |
| R2.1 | A V_BE-derived supply threshold falls to about 1.7 V hot | supply_ok compares 21/50 of VDD with V_BE + I_U/2 x 360 kOhm (flat within 20 mV over corners and temperature), and checks the core's current | rows good_rise and good_fall at every corner and -40/27/125 C (supply_trip); ramp_1ms_vref | met: GOOD rises at 2.50 to 2.55 V and falls at 2.40 to 2.43 V at every corner and temperature |
| R2.2 | With CLK stopped after READY, a VDD power cycle goes unnoticed | GOOD low clears READY and the calibration state asynchronously (its release passes a reset synchroniser); the new calibration runs when CLK returns | rows clkstop_ready_low, clkstop_recalibrates, clkstop_vref (startup with CLK stopped, VDD to 0 V and back); the Icarus bench's clock-stopped cases | met at tt: READY high 0.56 us while VDD was under 2.3 V on its way to 0 V (row max 1 us), no flop clocked; READY again at 293 us, after CLK returned at 230 us; V_REF 1.0052 V |


The second review's cases were entered here (rows R2.1 and R2.2); that review named its table
doc/design_review.rst, and this project keeps it in this file, in Markdown.

Not run for these findings: mismatch samples of the review's own rows (ramp, late VDD, dip,
stopped clock, sign) and the corners for them (they run at tt); the DAC drift run of F2.
