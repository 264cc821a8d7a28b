# Testbenches

Every bench is a plain ngspice deck in benches/ or a command bench in benches/*.py, run by
`signoff` at the corners of signoff/girder_vref.toml, and the whole IP's supply and clock
sequencing cases at the typical corner of signoff/girder_vref_sequencing.toml. Each deck prints
`name = number` lines, and the rows that judge them are in signoff/girder_vref.limits.toml and
signoff/parts/.

Every bench includes the product's own netlist and types none of its instances. The whole-IP
benches take girder_vref (spice/girder_vref.spice, spice/vref_analog.spice and the logic), the DC
command benches take vref_analog, the benches of the analog blocks take vref_blocks, and the
latch, levels and core_alone benches take one leaf cell each (core_alone the core and its
start-up cell, in the core's own configuration signoff/vref_core.toml). Inner nets are read
through the hierarchy, for example v(xa.vbe3) in a block bench, v(xdut.xana.xblocks.q) in a
whole-IP bench and v(xa.xblocks.vbe3) in a DC bench. Inside the drawn core only the nets labelled
in its layout exist.

## Test points

vref_blocks (in spice/vref_analog.spice) holds the analog part's instances in the order of the
product. Its ports are vref_analog's and the test points below, and vref_analog instantiates it
once with each group tied, so that the whole IP is unchanged instance for instance and every
mismatch sample draws as before. A block bench ties the groups it leaves closed and opens those it
measures.

| Ports | Tied in vref_analog to | Opened by |
|---|---|---|
| vdd_su, vdd_sok, vdd_amp, vdd_fol (supplies of startup, supply_ok, ctat_amp and ctat_follower) | VDD | core_start, supply_trip and amp_ol, each with an ammeter in its block's supply |
| amp_out, fol_g (the amplifier's output, the follower's gate) | amp_out | loop, amp_ol and the model's loop deck with a series AC source, the model's core deck with fol_g on ground |
| rct, amp_inm, fol_s (R_CTAT in the core, the amplifier's INM, the follower's source) | rct | amp_ol and the model's loop deck with an ammeter from fol_s to rct, the model's core deck with rct on a source |
| ictat, trim_out (the follower's copy and ptat_trim's current, both into VREF) | VREF | amp_ol and the model's loop deck with an ammeter in ictat, trim with ictat on ground, the model's core deck with ictat on ground and trim_out on a source |
| iflat, amp_iflat (the follower's IFLAT current, the amplifier's DAC bias input) | iflat | dac with an ammeter between them |
| vgr (the follower's replica, the amplifier's clamp in CAL) | vgr | none |

## Common environment

The benches place the IP as it sits on a chip. VDD and VDDD come through 10 Ohm of wiring
(100 Ohm in the block benches of the core), logic inputs through 1 kOhm with 2 ns edges, and
VREF drives its next stage: the input gate of a reference buffer (an hv PMOS of 20/1 um, its
source 100 kOhm from VDD and its drain 100 kOhm to ground) and 1 pF of routing and decoupling
(cap_cmim). The startup bench's idd counts that device's current, which it draws from VDD. The
level shifters' complement outputs are loaded as by the steering switches (30 fF) and the
logic's inputs by one gate (5 fF).

Most decks carry `rshunt=1e12` (1 TOhm from every node to ground, far below the devices' own
leakage), because the operating point of the whole loop with the kit's rppd and npn13G2 models
fails to converge without it (design notes, failures A3, B4, T3).

The whole-IP decks (startup, sign) run with trtol 1 (XSPICE's setting for a deck with `A`
devices) and a 20 ns step limit from the supply ramp until READY rises, and again from 2 us
before a VDD dip until READY is back; while only the clock moves they pause and go on with trtol
7 and a step limit of a fiftieth of the run. A mismatch sample, whose figure is a mean of
static nodes after READY, takes trtol 7 throughout. The whole-IP decks use KLU; the DC searches,
AC and noise decks keep Sparse 1.3 (doc/attempts/ci-time.md, attempt 5).

## Whole IP

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| startup | girder_vref with the logic in d_cosim. VDDD ramps in 10 us, RST_N is released and CLK (1 MHz) starts at the end of that ramp, and VDD ramps in ramp_us from vdd_delay_us. TRIM = 32. Deck parameters dip_at_us, dip_v, dip_us put a VDD dip in (1 us edges), clk_stop_us and clk_resume_us stop the clock, and tstop_us sets the run's length. A mismatch sample stops at 66 us, and a ramp slower than 100 us takes trtol 7 from the start. | benches/post/startup.py: vref (mean of the last 5 us of a run of 200 us or more), t_start_us, offset_mv (mean of 5 us taken 10 us after READY), idd_ua, code, t_ready_us, ready_vdd_low_us, logic_in_margin_mv, vref_min_after_cal_rel |
| sign | girder_vref as in the start-up bench, with the threshold of the amplifier's non-inverting input transistor (xdut.xana.xblocks.xamp.xm1) shifted by offset_mv (delvto); VDD, VDDD and RST_N ramp in 10 us, CLK starts with RST_N's release. | benches/post/sign.py: corr_lsb, the code's move from 32, which must be -2 LSB a mV |
| headroom | benches/headroom.py: the DC command benches' deck and search, then one operating point with CAL = 0 at the code found, TRIM = 32 | headroom_mv, headroom_index (see below) |
| spread, tc, drift, psrr, noise, line_reg | benches/dcsearch.py: vref_analog with the SAR search done by operating points, logic-side inputs from sources through 1 kOhm. | see below |
| model | benches/model.py: block decks for the model's parameters, then the transistors' V_REF(T) at the model's best code (doc/model.md) | vref_err_mv, vref_27, tc_ppm, trim spans, the model's noise term |

The DC command benches (benches/dcsearch.py) print:

| Mode | Analysis | Figures |
|---|---|---|
| spread | the search at the corner's temperature (the row asks 27 C), then V_REF; TRIM = 32 | vref, code |
| tc | the search once at 27 C and the code held, V_REF from -40 to 125 C at TRIM 16 and 48; V_REF is linear in the code, so the best code follows from the two sweeps, and a check sweep at it gives the figures | tc_ppm, best_code, vref_best (V_REF at that code at 27 C) |
| drift | the search at 27 C, the code held, the loop closed, the input offset V(VBE3) - V(RCT) at -40 and 125 C | offset_drift_mv, the larger magnitude |
| psrr | the search, the loop closed, AC from VDD; the sweep goes to psrr_ac.dat | psrr_db = -20 log10 \|v(VREF) / v(VDD)\| at 1 kHz |
| line_reg | the search at the corner's own VDD, the code held, the loop closed, VDD swept from 2.7 to 3.6 V in 50 mV steps (the row asks 27 C); the sweep goes to line_reg.dat | line_reg_mv_v = \|V_REF(3.6 V) - V_REF(2.7 V)\| / 0.9 V in mV/V, vref_2v7, vref_3v6 |
| noise | the search, the loop closed, .noise of V(VREF) from 0.01 Hz to 1 MHz; the density goes to noise_density.dat | densities at 10 Hz, 1 kHz and 100 kHz, rms noise from 0.1 to 10 Hz and from 10 Hz to 100 kHz, the rppd, npn and MOS shares |

The noise figures are an estimate: the clock and the latch are idle at this operating point, and
ngspice has no periodic noise analysis.

The headroom bench judges the mirror units, cascodes, current sources and sinks and bias diodes
of the analog part by |V_DS| - V_DSsat, with the PSP model's own V_DSsat. headroom_mv is the
least of them and headroom_index its row in headroom.txt, which the bench writes in its run
folder with every device's V_DS, V_GS, V_DSsat and margin. In a series stack of units only the
drain-end device saturates, so it alone is listed. Switches, logic, the level shifters, the latch,
the input pairs and the devices on a node that a comparator has decided (startup's DET,
supply_ok's OUTN, OUT1, OUTK and BAD) are left out.

The drawn core is simulated extracted, and its devices are renamed there. The bench finds each
listed core device in the simulated netlist by the nets and size that its schematic gives, and
fails when one is missing: the extraction keeps a net's name only where the layout labels it.
Every listed core device (the halves of MP1A to MP1D, MP2 and MP3, their cascodes, MPB, MPU, MNU,
MNK, MN1 and MN2) takes V_DS from its nets and V_DSsat from PSP's own vdss of the devices found,
the largest over a unit's halves or a pair's fingers. ptat_trim's unit half MA1_1 and cascode
half MAC1_1, of the same size on the same VBP and VBPC and simulated from their schematic, are
listed beside them, and give the same V_DSsat as the core's units to a fraction of a millivolt.

The start-up figures (benches/post/startup.py) are:

| Figure | Definition |
|---|---|
| vref | mean V_REF over the last 5 us of a run of 200 us or more (V) |
| t_ready_us | the last rising edge of READY through VDDD / 2, from the start of the ramp |
| t_start_us | the later of t_ready_us and V_REF entering, for good, the band of 0.5% about vref |
| offset_mv | magnitude of the mean of V(INP) - V(INM) over 5 us taken 10 us after READY |
| code, cal_sat | the offset code and CAL_SAT at the end of the run |
| latch_ones, latch_zeros | latch decisions during calibration (Q at each falling strobe edge while CAL is high); a stuck input reads one sign only |
| idd_analog_ua | the larger of the mean VDD plus VDDD current from RST_N's release to READY and its mean over 20 us after READY |
| idd_logic_ua | the logic core's own current from the OpenSTA power report (d_cosim draws none) |
| idd_ua | idd_analog_ua + idd_logic_ua |
| vmax_logic_in_v, logic_in_margin_mv | the highest voltage at a logic input, and 100 mV less its excess over VDDD |
| ready_vdd_low_us | time with READY high while VDD is below 2.3 V, the lowest falling trip of GOOD allowed |
| vref_min_after_cal, vref_min_after_cal_rel | the least V_REF from the last fall of CAL to the end, absolute and over vref |

A figure that needs READY is left out, with its reason on stderr, when READY never rose, so its
row fails with no value. The sign bench's post script (benches/post/sign.py) prints code,
boff_mv (the offset put in), corr_lsb = (32 - code) sign(boff), which must be 10 within 1 LSB for
+-5 mV (a swapped sign gives -10 or a saturated code), and residual_mv, the offset left at the
amplifier's pins after READY.

A source in series with the amplifier's input pin cannot serve the sign bench: during CAL both
input gates sit on INP inside the cell, so such a source is common to both.

## Blocks

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| core_alone | vref_core and startup, 10 us VDD ramp, one unit copy of the bias (4/20 um at VBP, 4/2 um cascode at VBPC) into an ammeter, 60 us | dvbe_vt ((V_E1 - V_E2) / V_T, ln 16 = 2.773 for the 1:8 pair at 2:1 current), dvbe_mv, vbe3_mv, i_u_ua, means of the last 10 us |
| core_start | vref_blocks, VDD from 0 in ramp_us through 100 Ohm with VDDD present, logic pins as the logic holds them in reset (CAL high, offset and trim codes 32), startup's supply (vdd_su) through an ammeter, the unit copy at xa.vbp and xa.vbpc into an ammeter; trtol 1, gear, gmin 1e-15 and cshunt 1e-17, and steps of 0.2 us at most on the 1 ms ramp, where GOOD switches | t_settle_us (end of the ramp until I_U stays within 1% of its mean over the last 20 us, 0 if already there), i_core_ua, i_startup_ua, i_vdd_ua |
| supply_trip | vref_blocks with VDDD present, codes 32, CAL low, supply_ok's supply (vdd_sok) through an ammeter; VDD rises to the corner's supply in 2 ms, falls to 2.0 V in 0.9 ms and holds 0.1 ms; trtol 1, gmin 1e-15 and cshunt 1e-17 | good_rise_v, good_fall_v (VDD where xa.good crosses VDD / 2, counted above 1 V; a run in which GOOD does not rise by the corner's supply prints neither), good_low_max_v (highest GOOD below 2.2 V on the way up), i_supply_ok_ua (mean over 1.9 to 2.0 ms) |
| trim | vref_blocks with VDDD present, the follower's copy (ictat) to ground, so that VREF carries the PTAT part alone; TRIM steps 32, 0, 63, 31 in one run (32 to 60 us, then 20 us each), so every code sees one mismatch sample; figures are means over the last 5 us of each code | vptat_mid, trim_lsb_mv ((V63 - V0) / 63), trim_span_lo_mv (V0 - V32), trim_span_hi_mv (V63 - V32), trim_step_mid_mv (V32 - V31) |
| loop | vref_blocks, codes 32, CAL low, broken between amp_out and fol_g by a series AC source (Middlebrook; DC closed), so the latch stays on the amplifier's side | pm_deg (180 + phase of T at unity), ugf_khz, dc_gain_db |
| amp_ol | the loop bench's circuit with ammeters in vdd_amp, vdd_fol, fol_s and ictat; A = v(amp_out) / (v(xa.vbe3) - v(rct)) whatever the loop around it | dc_gain_db, gbw_khz, ph_gbw_deg, idd_amp_ua, idd_fol_ua (10 us transient after the operating point), ictat_ua, copy_err_pct |
| dac | vref_blocks with the loop closed as in use, the follower's IFLAT through an ammeter into the amplifier; one operating point a code | dac_lsb_mv, dac_range_neg_mv, dac_range_pos_mv, dac_zero_mv, dac_step_mid_lsb, dac_step_33_lsb, c_turn, cal_shift_lsb, cal_swing_neg_mv, cal_swing_pos_mv, iflat_ua |
| latch | two latches at each of 1.3, 1.6 and 2.2 V common mode, +1 mV then -1 mV (and the reverse), CLK 1 MHz at VDD level, Q into an ls_down | q_pos (every +1 mV decision read 1), q_neg (any -1 mV decision read 1), t_dec_ns, iavg_latch_ua (mean over 8 strobes) |
| levels | ls_up and ls_down; VDDD ramps in 1 us, VDD from 2 to 12 us with ls_down's input following it, 10 toggles from 20 us, inputs high 30 to 40 us and low 40 to 50 us | tpd_up_ns, tpd_down_ns (worst edge of Y and YB at the 4th toggle), y/yb/yd high and low levels, vmax_logic_in_v (the highest voltage at the logic's input, ramp included), iq_ls_na (static current of one ls_up and one ls_down, inputs high or low, the larger) |

The dac bench reads, for codes 0, 31, 32, 33 and 63, the closed loop's input offset
vd_n(code) = V(INP) - V(INM), which nulls the code's correction. vd_n falls by one LSB a code:

| Figure | Definition |
|---|---|
| dac_lsb_mv | (vd_n(0) - vd_n(63)) / 63 |
| dac_range_neg_mv | vd_n(0) - vd_n(32), the correction below code 32 (32 LSB) |
| dac_range_pos_mv | vd_n(32) - vd_n(63), the correction above code 32 (31 LSB) |
| dac_zero_mv | vd_n(32), the systematic input offset at code 32 |
| dac_step_mid_lsb | (vd_n(31) - vd_n(32)) / LSB, the MSB transition |
| dac_step_33_lsb | (vd_n(32) - vd_n(33)) / LSB |
| c_turn | the code, interpolated, where OUT - VGR turns positive with CAL = 1 (the latch's decision) |
| cal_shift_lsb | 32 + vd_n(32) / LSB (the null's code) less c_turn, -0.5 by design: the SAR rounds |
| cal_swing_neg_mv, cal_swing_pos_mv | VGR - OUT at code 0 and OUT - VGR at code 63 with CAL = 1, the swing the latch reads |

With CAL = 1 the inverting input's gate sits on V_BE3, so the threshold is found in codes, from
OUT - VGR at the five codes about the null.

The block benches hold the logic pins at VDDD through 1 kOhm and load CMP_D, OK_D and GOOD_D
with 5 fF each. The latch, levels and amp_ol benches have rows only in the crossings
configuration (crossings/girder_vref_crossings.toml), so they run in `make crossings` and not in
CI. core_start, supply_trip, trim, loop and dac run in both.

The latch_offset bench finds the latch's input offset, the V(INP) - V(INM) at which Q turns from
0 to 1. One latch with Q into an ls_down is driven through 1 kOhm on each input about 1.6 V (the
deck parameter cm), from a supply with 10 Ohm of wiring and 10 pF, and strobed every 100 ns
(CLK high for 60 ns, 2 ns edges through 1 kOhm), with gear integration. Three transients ramp the
input slowly: 4 mV a strobe over +-40 mV, then 0.5 mV a strobe about the coarse flip, then
0.1 mV a strobe about the middle one. The post script (benches/post/latch_offset.py) counts a
decision only if exactly one side of the latch is at a rail before CLK falls and Q holds it.
Every ramp must hold exactly one flip from 0 to 1, or the run prints no offset_mv. kick_mv and
kick_diff_mv are the largest glitch at an input pin against its source and across the pair.

## Connections

The npn_diode bench simulates nothing. It reads the netlist that signoff hands to the benches
(every block as simulated, the drawn core as extracted), expands each analog block through its
subcircuits, and counts the npn13G2 instances whose collector and base are on different nets
(npn_not_diode, 0 allowed) beside all of them (npn_count). A block or subcircuit that is missing,
an instance with too few nets and a netlist without any npn13G2 fail the run
(tests/test_npn_diode.py).
