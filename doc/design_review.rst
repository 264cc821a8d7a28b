GIRDER-VREF design review table
===============================

Each finding of the plan's reviews (F1 to F10, G1 to G5), each case of the second review (R2.1,
R2.2), each repair from the review of the first cut (R3.1 to R3.4), the model's and the noise
estimate's own hazards, the findings of the review of the built IP (H1 to H12, I1 to I5) and two
faults found in it later (V_CE, READY) have one line here. The
status names the run that shows it; CI-4f4616c is the clean-clone CI run named in the README
(a row whose status names an earlier run keeps that run's figure; CI-4f4616c ran it again), whose
whole-IP benches simulate the drawn core as extracted (capacitance only, selft=0 on every
npn13G2) and the other blocks as schematics. Rows are in signoff/girder_vref.limits.toml (locked)
or signoff/parts/rows_review.toml and rows_sequencing.toml (the project's own). Longer reasons are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - F1
     - Parking the follower gate clamps the latch input, so every strobe reads one sign; tying
       the amplifier pins loads Q3
     - high
     - CAL holds the follower gate at VGR through a transmission gate; the inverting input's
       gate moves to VBE3 inside ctat_amp
     - startup prints code and the latch's decisions each way; offset_cal, cal_code
     - met (CI-2010440): offset_cal 0.014 to 0.453 mV over 30 samples; codes 28 to 34 in the spread samples; latch decisions both ways
   * - F2
     - The offset-DAC step follows absolute temperature and the SAR truncates, so a code set at
       power-up drifts
     - high
     - DAC units from IFLAT (flat), weak-inversion pair on a PTAT tail, half-LSB shift in CAL
     - dac_lsb, dac_range_neg, dac_range_pos at every corner; offset_drift (drift bench);
       offset_cal
     - met (CI-2010440): dac_lsb 0.502 to 0.509 mV, reach -15.8 / +15.8 mV or more (closed-loop operating points); offset_drift 0.030 to 0.367 mV
   * - F3
     - Calibration can run while VDD is still too low (1 ms ramp, late VDD); READY stays high
       after a dip
     - high
     - supply_ok (GOOD, hysteresis); the logic waits for OK and GOOD, drops READY and
       calibrates again when GOOD falls
     - ramp_1ms_vref, ramp_1ms_code, late_vdd_vref, late_vdd_code, dip_ready_low,
       dip_recalibrates, dip_vref
     - met at tt (CI-2010440): 1 ms ramp READY at 799 us, code 32, 1.0013 V at 850 us; late VDD READY at 91.3 us; dip READY high 0.76 us under 2.3 V, again at 149.3 us (bound 145 us)
   * - F4
     - Slewing the parked gate after CAL threatens 100 us at slow_cold
     - medium
     - the gate is held at VGR during CAL, so no slew from 0 V remains
     - startup_time at every corner and -40/27/125 C
     - met (CI-2010440): startup_time 40.3 to 45.3 us at every corner and temperature
   * - F5
     - OK crosses from VDD to VDDD with no level shifter and overstresses thin oxide
     - high
     - ls_down on OK, GOOD and the latch output; two-flop synchronisers in vref_cal
     - logic_input_max at every corner and temperature
     - met (CI-2010440): least margin 25.0 mV (slow_cold)
   * - F6
     - The comparator's sign is tested only against the logic bench's model
     - high
     - cmp = 1 means OUT above VGR, fixed at the pin; the Icarus bench uses the same meaning
     - cal_sign (+5 mV and -5 mV put in); logic_bench
     - met at tt (CI-2010440): correction 10 LSB against +5 and -5 mV (the sign bench now simulates the whole IP with its wire loads); logic_bench 0 failures
   * - F7
     - idd leaves out the logic
     - medium
     - idd_ua adds the logic core's current from OpenSTA's report_power
     - idd (prints idd_analog_ua and idd_logic_ua)
     - met at tt (CI-2010440): 60.0 uA = 58.7 analog + 1.28 logic
   * - F8
     - The spread budget is too thin for a 30-sample sigma
     - medium
     - 1x side at twice the current, Q1:Q2 = 12:96 units, forcing pair 7200 and 3600 um2, Q3 of
       8 units
     - vref_spread, 30 samples at each corner
     - met (CI-2010440): sigma/mean 0.0059 to 0.0060 against 0.00667 (0.0045 with the schematic core, tt)
   * - F9
     - CI time rests on an unmeasured whole-IP transient
     - medium
     - selft=0 on every npn13G2; run times measured (see R3.3)
     - CI wall and CPU time printed by .ci/run
     - CI-2010440 took 34 min on 8 cores and 227 core-minutes, over 30 min and 160 (doc/attempts/ci-time.md; ci_time in signoff/pending)
   * - F10
     - startup_time skipped tt at 27 C
     - low
     - the locked rows run at -40, 27 and 125 C at every corner
     - startup_time, vref_corners
     - met (CI-2010440): every corner at -40, 27 and 125 C
   * - R2.1
     - A V_BE-derived supply threshold falls to about 1.7 V hot
     - high
     - GOOD compares 21/50 of VDD with V_BE plus a PTAT drop, and checks the core's current
     - good_rise, good_fall at every corner and temperature
     - met (CI-2010440): rise 2.515 to 2.549 V, fall 2.384 to 2.436 V; crossings in doc/crossings.md
   * - R2.2
     - With CLK stopped after READY, a VDD power cycle goes unnoticed
     - high
     - GOOD low clears READY and the calibration state asynchronously
     - clkstop_ready_low, clkstop_recalibrates, clkstop_vref
     - met at tt (CI-2010440): READY high 0.56 us under 2.3 V, again at 163.3 us after CLK returned at 135 us (bound 163 us, the 29th edge)
   * - R3.1
     - The flattest trim code was 36 to 43, where V_REF is 1.015 to 1.018 V
     - medium
     - R_CTAT 16.75 units (R_OUT / R_CTAT = 0.955) and a 1/32-unit always-on PTAT branch
     - best_code and vref_best at tt, best_code_range at every corner (tc bench)
     - met (CI-2010440): best code 32 / 28 / 34, V_REF at it 1.0017 V at tt
   * - R3.2
     - V_REF dips to about 0.56 V for about 2 us when CAL falls
     - medium
     - three attempts, none kept (doc/attempts/vref-close.md): two presets (the DC searches at fast_hot, then start-up runs that stopped as the core switched on), and an output stage that held OUT near VGR with Cc parked (0.995 to 1.000 in nominal runs; mismatch samples needed a latch offset under its swing, and a latch pair large enough sagged VGR; design notes B12 to B19)
     - vref_min_after_cal_rel at every corner and -40/27/125 C
     - missed (CI-2010440): 0.387 to 0.822; pending (vref_close), three attempts recorded
   * - R3.3
     - CI took 49 minutes on 8 cores and about 450 core-minutes, over its aim and too long for a
       2-core machine
     - high
     - mismatch samples of the start-up stop 105 us after the ramp (offset_cal alone); the
       review's runs end sooner; tight tolerances only until READY; the sequencing cases in a
       configuration run beside the rest; attempts recorded in doc/attempts/ci-time.md
     - CI wall and CPU time printed by .ci/run
     - missed: CI-2010440 took 34 min on 8 cores and 227 core-minutes (CI-0ca0c82: 28 min, 204); pending (ci_time)
   * - R3.4
     - ``make`` ran eight whole-IP runs, the 1 ms ramp among them
     - low
     - ``make typ`` runs benches/typical.toml: one whole-IP run at tt
     - ``make``
     - met: one run of 7 CPU-minutes at tt (make typ)
   * - G1
     - signoff's extraction puts the kit's default selft=1 on every npn13G2, which can stall at
       slow_cold
     - high
     - the project signs off on its own extraction, signoff's with selft=0 added
       (layout/selft0.py)
     - tests/test_selft0.py; a slow_cold start-up on signoff's own extraction
     - signoff's raw extraction ran the first 30 us at slow_cold without a stall (scratch); the project signs off on its own anyway (selft=0 as in the schematic, dummies left out, design notes T10)
   * - G2
     - Shortening the whole-IP runs would break the 200 us definition, and CI time does not
       close without it
     - high
     - runs that feed the 200 us rows keep their length (startup.py refuses shorter ones);
       only mismatch samples, which serve offset_cal alone, stop early
     - tests/test_startup_post.py; CI time
     - met: startup.py gives vref and t_start_us only from runs of 200 us or more; sampled runs stop at 66 us (CI-2010440)
   * - G3
     - The drawn core's own row can't run on the core alone
     - medium
     - the core_alone deck includes the start-up cell's netlist itself
     - core_dvbe in signoff/vref_core.toml
     - met (CI-2010440): core_dvbe 2.806 to 2.887, SIGNOFF PASS on signoff/vref_core.toml
   * - G4
     - A fault planted in vref_core's schematic reaches no simulation once the core is drawn
     - medium
     - the model-moving circuit fault goes into ctat_follower, which is still simulated from its
       schematic: its copy into VREF (MT2) drawn with 11 fingers instead of 12
     - fault ictat_copy_finger, failing model_vref_27 (the model's V_REF at 27 C at its best code)
     - met (CI-2010440): caught; model_vref_27 0.915 V at tt on a patched copy (signoff sim), 0.9986 to 1.0019 V clean
   * - G5
     - A centroid swap keeps every connection, so no check can catch it
     - low
     - the layout fault changes a connection: an end dummy strapped into R_CTAT
     - fault rctat_dummy_strapped, caught by lvs
     - met (CI-2010440): caught by lvs
   * - Drift
     - The code set at 27 C must hold the offset at -40 and 125 C
     - medium
     - DAC step flat over temperature (F2)
     - offset_drift, 10 samples at every corner
     - met (CI-2010440): 0.030 to 0.367 mV at the three corners
   * - Crossings
     - Blocks may fail at the crossings of the ranges (ss cold at 2.7 V, ff hot at 2.7 V,
       passives against transistors, sf, fs)
     - medium
     - supply_ok got a bandgap comparator of its own (design notes A8); the levels deck's load latch decides a real difference (T6)
     - ``make crossings`` (crossings/girder_vref_crossings.toml); doc/crossings.md
     - met at all seven crossings after the mends (make crossings, schematic; doc/crossings.md)
   * - Model
     - The model could be fitted to the curve it is compared with, and then agree whatever the
       circuit does
     - medium
     - every parameter comes from block decks in the model bench (core and trim sweeps, the
       closed loop's operating point, AC at 1 Hz); the transistors' V_REF(T) sweep is used only
       for the comparison
     - model_track at every corner; tests/test_model.py (one parameter wrong by 2 or in sign
       misses 3 mV)
     - met (CI-2010440): model_track 0.108 to 0.110 mV at the three corners
   * - Noise
     - The noise of a clocked circuit can't come from ngspice's transient, and a bench that
       reads zero would pass any upper bound
     - medium
     - .noise at the operating point after the DC search, loop closed, VREF loaded as in use;
       the bench fails on a silent rppd or npn, a negative generator or sums that miss the total
     - noise_floor (above R_OUT's thermal noise), noise_resistors, noise_wideband and
       noise_lowfreq at every corner; tests/test_noise.py
     - floor and rppd share met; wideband 67.5 to 78.0 uV and 0.1 to 10 Hz 29.8 to 42.8 uV miss their targets (CI-2010440), pending; three attempts (a VREF capacitor, a longer follower mirror, larger core mirrors) in doc/attempts/noise.md, none kept
   * - H1
     - vref_spread passes CI's 30 draws by luck: about 0.0052 on other draws and long records, against 0.00667
     - high
     - Q1:Q2 of 16:128 units with the 1x side at 4 I_U (dV_BE = V_T ln 32, its sigma from the kit's per-instance emitter-area draw 0.69 mV of 89.6 mV instead of 0.80 of 71.7); the follower's copy MT1/MT2 at L 20u (half the current sigma); the cause of the old extracted-core figure written down (design notes A10); the terms now measured at fast_hot (A13)
     - vref_spread, 30 samples at each corner; the long record on seeds CI does not use (`make spread-long`, doc/spread-long.md)
     - vref_spread met (CI-6fb9fbf: 0.00405 to 0.00408 on CI's 30 draws); long record 0.00406 at tt (200 draws), 0.00400 at slow_cold and 0.00452 at fast_hot (100 each), so the 0.0045 aim is missed at fast_hot by 0.5 %, pending (spread_long)
   * - H2
     - Every PTAT unit copy keeps only 39 mV over its knee at slow_cold
     - medium
     - VBPC from a unit copy: MPU (a unit on VBP) into the NMOS mirror MNU/MNK, which draws I_U from the bias diode MPB (1.85u/20u, a unit's length), so VBPC follows the units' own V_SG (design notes, changes 20 and 21)
     - headroom_mv (at least 100 mV at every corner, VDD 2.7 and 3.6 V; benches/headroom.py, tests/test_headroom.py)
     - met (CI-6fb9fbf): least margin 127.6 mV (slow_cold, VDD 2.7 V), 127.6 to 188.3 mV over the corners and supply ends
   * - H3
     - The follower's self-biased cascode sits at its knee at fast_hot
     - medium
     - R_B 67 kOhm (rppd 1u/260u) instead of 34 kOhm, and MP1/MQ1 single 2u/50u devices (change 21)
     - headroom_mv lists the follower's MT1 to MT4 and its cascodes
     - met (CI-6fb9fbf): inside the least margin of 127.6 mV
   * - H4
     - V_REF moves 1.5 to 3 mV/V with VDD; PSRR at 1 kHz 50 to 54 dB
     - medium
     - the path found first (doc/supply-paths.md: MN2's drain on VBP, about 98 % of the core's path; then the start-up cell's MPD gate on VBP); H2's bias built; three attempts at the mend (doc/attempts/line-reg.md): an NMOS cascode on MN2 (no headroom at 2.7 V, 125 C), the same with units twice as wide (headroom, core_start and tc_vref_typ missed), and units at twice the W/L with cascodes on both forcing devices, which meets both rows on the schematic but needs the core redrawn and raises the spread; not landed
     - line_reg (0.5 mV/V, 27 C) and psrr_60db (60 dB) at every corner; psrr_1k
     - psrr_1k met (51.5 to 56.0 dB); line_reg 1.43 to 1.46 mV/V and psrr_60db 51.5 to 56.0 dB missed (CI-6fb9fbf), pending
   * - H5
     - The drawn core's matching: metal over one resistor and one mirror unit, the PMOS mirror not common-centroid, area wasted
     - medium
     - layout/vref_core.tcl redrawn (doc/layout-notes.md): the PMOS mirror and cascodes as common-centroid half units with end dummies, the NMOS pair in three rows (aspect 1.33), no metal over any unit beyond what every unit of its group has, every port on the left edge on Metal2 or Metal3, 286 x 215 um; doc/vref_core_layout.png labels every unit, the ports and a scale bar
     - the project's matching check (H6); DRC, LVS and the own rules in signoff/vref_core.toml
     - met (CI-6fb9fbf): vref_core SIGNOFF PASS; every centroid offset 0 um and every metal difference 0 um2
   * - H6
     - Matching is checked by nothing
     - medium
     - layout/match_check.py reads the drawn GDS with KLayout's Python and prints, for Q1:Q2:Q3, R_PTAT:R_CTAT:R_OUT, the PMOS mirror units, their cascodes and MN1:MN2, the distance between the groups' centroids and the metal over each unit; planted fault q1_q2_swap (one Q1 unit swapped with a Q2 unit, every connection kept)
     - ten match_* rows of the matching bench (no corners); tests/test_match_check.py (tiny layouts that pass and fail each figure, a missing and a garbled GDS); fault q1_q2_swap
     - met (CI-6fb9fbf): every match_* row 0; q1_q2_swap caught by match_npn_centroid
   * - H7
     - Benches retype the product's netlist; sign.sp drops the wire loads; cal_dig.sp has no row
     - medium
     - vref_analog keeps its blocks in vref_blocks, whose test points are ports tied once in vref_analog; every bench includes it (or a leaf cell, or the whole IP); cal_dig.sp removed
     - pm_ctat, core_start, cal_sign, the dac, trim, amp_ol and model benches, on the product's netlist
     - met (CI-2010440)
   * - H8
     - model_track sees one line of the model
     - medium
     - not mended here (work item after next)
     - model rows at DAC 0 and 63 and at 2.7 and 3.6 V, to come
     - open, not yet built
   * - H9
     - Datasheet curves name a run that did not make them
     - low
     - not mended here (work item after next: every curve from one run)
     - the datasheet
     - open
   * - H10
     - Noise above the band is larger than in it; no total
     - medium
     - not mended here (work item after next)
     - noise rows
     - open; noise_wideband and noise_lowfreq pending
   * - H11
     - The counter's width is fixed at 5 and truncates; the Icarus bench reads os at the strobe with no settling check; the flow ignores unconstrained endpoints
     - medium
     - the counter's width follows $clog2 of the largest count and a count under 1 stops elaboration; the bench checks that os is still for AMP_SETTLE cycles before every strobe and every edge against the counts, at three parameter sets; planted fault strobe_early (the strobe one cycle early)
     - logic_bench; fault strobe_early; tests/cases/vref_cal_zero_count.sv (by hand, not in CI)
     - met (CI-2010440): logic_bench 0 failures, strobe_early caught; the flow's check of unconstrained endpoints not built
   * - H12
     - CI has about 10 % of room left on a small machine
     - high
     - a calibration of 29 cycles instead of about 64 halves the tight phase of every whole-IP run; mismatch samples stop at 66 us; the 1 ms ramp takes trtol 7 and ends at 850 us; the dac bench reads operating points instead of sweeps; doc/attempts/ci-time.md, attempt 6
     - .ci/run's wall and CPU lines
     - missed (CI-4f4616c): 35 min on 8 cores and 210 core-minutes against 30 min and 160; pending (ci_time)
   * - I1
     - A limited amplifier swing leaves little room between the latch's offset and the loop's closing
     - high
     - shown true: a swing held to 9 to 18 mV with Cc parked closed the loop at 0.995 to 1.000 in nominal runs, but the 4u/1u latch pair (about 5 mV sigma) then read one sign in two of ten slow_cold samples, and a 40u/5u pair sagged VGR by 41 mV at every strobe; taken out (doc/attempts/vref-close.md, attempt 3); the latch keeps reading a rail-to-rail swing
     - latch_offset_sigma and latch_offset_max (latch_offset bench, 30 samples a corner); vref_close
     - latch rows met (CI-2010440): sigma 6.90 to 7.63 mV, every sample within -14.4 to +15.4 mV; vref_close pending
   * - I2
     - The 50 us aim sat on READY alone, and a faster calibration breaks the recalibration rows
     - medium
     - the row startup_fast holds t_start_us (the later of READY and V_REF in its band) to 50 us; dip_recalibrates and clkstop_recalibrates hold READY back to the 29th clock edge after the event (145 and 163 us), from the RTL's counts
     - startup_fast at every corner and -40/27/125 C; dip_recalibrates, clkstop_recalibrates
     - met (CI-2010440): t_start_us 40.3 to 45.3 us; READY back at 149.3 and 163.3 us
   * - I3
     - The CI budget does not add up
     - medium
     - each measure estimated and measured in doc/attempts/ci-time.md, attempt 6
     - .ci/run's lines
     - missed (CI-4f4616c): 35 min on 8 cores and 210 core-minutes against 30 min and 160; pending (ci_time)
   * - I4
     - The drawn core's headroom cannot be read by device name
     - medium
     - the headroom bench takes the drawn units' V_SD from nets that the layout labels and the extraction keeps (n1a to n1d, n2, n3, e1, x, nbu), finds each device by its nets and size and takes its V_DSsat from PSP's own vdss of the devices found, with ptat_trim's same-size halves on VBP and VBPC, simulated from their schematic, listed beside them
     - headroom_mv; tests/test_headroom.py (an unlabelled net, a missing finger or device, another size: each fails)
     - met (CI-6fb9fbf)
   * - I5
     - The model's spread check can fail by chance against a stale record
     - low
     - not mended here (work item after next)
     - the model's spread check, to come
     - open, not yet built
   * - V_CE
     - supply_ok's Brokaw comparator held 36 npn13G2 with the collector off the base
     - low
     - threshold from two diode branches, compared by a PMOS pair
     - npn_diode; good_rise, good_fall; dip_ready_low
     - met (CI-4f4616c): 0 of 201; good_trip_margin pending
   * - READY
     - Documents said READY waits for V_REF's settling and quoted a supply current that counts the benches' load
     - low
     - READY, integration notes and Limitations reworded; idd names the load
     - datasheet, README, logic notes
     - done (documents only)
