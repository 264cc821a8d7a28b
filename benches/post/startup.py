"""Figures of a whole-IP start-up run (benches startup, startup_ramp, vdd_cycle).

Reads the run's waveforms (wrdata, see waves.py) and prints `name = number` lines:

  vref            V_REF after READY: its mean over the last 5 us of a run of 200 us or more (V)
  t_ready_us      the last rising edge of READY through VDDD/2 (us from the start of the ramp)
  t_start_us      the later of t_ready_us and V_REF entering, for good, the band of 0.5 %
                  about its final value (vref)
  offset_mv       |mean of V(INP) - V(INM)| of the amplifier over 5 us taken 10 us after READY
  code            the offset code held after READY (OS5..OS0 at VDD level, read at the end)
  cal_sat         CAL_SAT at the end of the run (1 or 0)
  latch_ones, latch_zeros   latch decisions during calibration: Q sampled at each falling edge
                  of the strobe while CAL is high (F1: a stuck input reads one sign only)
  idd_analog_ua   mean supply current of VDD plus VDDD: the larger of its mean from RST_N's
                  release to READY and its mean over 20 us after READY
  idd_logic_ua    the logic core's own current (d_cosim draws none), from the OpenSTA power
                  report given with --logic-power (a line `logic_ua = number`)
  idd_ua          idd_analog_ua + idd_logic_ua
  vmax_logic_in_v the highest voltage at a logic input (the ls_down outputs) over the run
  logic_in_margin_mv   100 mV minus the largest excess of a logic input over VDDD (F5)
  ready_vdd_low_us     how long READY is high while VDD is below 2.3 V, under the lowest
                  falling trip of GOOD that the supply monitor allows (F3, the stopped-clock case)
  vref_min_after_cal   the least V_REF from the last fall of CAL to the end of the run (V)
  vref_min_after_cal_rel   vref_min_after_cal over vref

A figure that needs READY is left out (and the reason is written to stderr) when READY never
rose, so its row fails as "no value". Missing or garbled waveforms exit non-zero.
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (WaveError, crossings, mean_window, read_wrdata, report, run_path,  # noqa: E402
                   settle_time, value_at)

NEEDED = ["time", "vdd", "vddd", "vref", "ready", "calsat", "rstn", "vinp", "vinm", "q",
          "strobe", "cal", "os5", "os4", "os3", "os2", "os1", "os0", "cmpd", "okd", "goodd",
          "ivdd", "ivddd"]

US = 1e-6
VDD_LOW = 2.3     # V: below the lowest falling trip that supply_ok may have
MIN_FULL_RUN = 200 * US


def read_logic_ua(path):
    """The logic core's current in uA from the power report's `logic_ua = number` line."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise WaveError(f"logic power report {path}: {e}") from e
    found = re.findall(r"^\s*logic_ua\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise WaveError(f"logic power report {path}: expected one line 'logic_ua = number'")
    value = float(found[0])
    if not (0 <= value < 1000):
        raise WaveError(f"logic power report {path}: logic_ua = {value} is not plausible")
    return value


def figures(w, logic_ua=None, offset_delay=10 * US, offset_span=5 * US, idd_span=20 * US,
            final_span=5 * US, band=0.005):
    """All figures of one run as an ordered list of (name, value), plus notes on what is left out."""
    t = w["time"]
    out, notes = [], []
    vddd_end = float(w["vddd"][-1])
    vdd_end = float(w["vdd"][-1])
    t_end = float(t[-1])

    # a shorter run (the deck stops a mismatch sample early, for offset_mv alone) has no final value
    full = t_end >= MIN_FULL_RUN * (1 - 1e-6)
    vref = mean_window(t, w["vref"], t_end - final_span, t_end)
    if full:
        out.append(("vref", vref))
    else:
        notes.append(f"the run ends at {t_end / US:.1f} us, before {MIN_FULL_RUN / US:.0f} us: "
                     "vref and t_start_us are left out")

    rises = crossings(t, w["ready"], vddd_end / 2, "rise")
    ready_end = w["ready"][-1] > vddd_end / 2
    t_ready = rises[-1] if (rises and ready_end) else None
    if t_ready is None:
        notes.append("READY is not high at the end of the run: t_start_us, offset_mv and idd "
                     "are left out")
    else:
        out.append(("t_ready_us", t_ready / US))
        if full:
            t_vref = settle_time(t, w["vref"], vref, band)
            out.append(("t_start_us", max(t_ready, t_vref) / US))
        if t_ready + offset_delay + offset_span <= t_end:
            diff = w["vinp"] - w["vinm"]
            out.append(("offset_mv", abs(mean_window(t, diff, t_ready + offset_delay,
                                                     t_ready + offset_delay + offset_span)) * 1e3))
        else:
            notes.append("the run ends too soon after READY for offset_mv")

    code = 0
    for b in range(6):
        if w[f"os{b}"][-1] > vdd_end / 2:
            code |= 1 << b
    out.append(("code", code))
    out.append(("cal_sat", 1 if w["calsat"][-1] > vddd_end / 2 else 0))

    ones = zeros = 0
    for tf in crossings(t, w["strobe"], vdd_end / 2, "fall"):
        if value_at(t, w["cal"], tf) > vdd_end / 2:
            if value_at(t, w["q"], tf) > vdd_end / 2:
                ones += 1
            else:
                zeros += 1
    out.append(("latch_ones", ones))
    out.append(("latch_zeros", zeros))

    if t_ready is not None:
        idd = -(w["ivdd"] + w["ivddd"])
        rst = crossings(t, w["rstn"], vddd_end / 2, "rise")
        if not rst:
            raise WaveError("RST_N never rose")
        parts = []
        if t_ready > rst[0]:
            parts.append(mean_window(t, idd, rst[0], t_ready))
        if t_ready + idd_span <= t_end:
            parts.append(mean_window(t, idd, t_ready, t_ready + idd_span))
        else:
            notes.append("the run ends too soon after READY for the 20 us idd window")
        if parts:
            analog = max(parts) / US
            out.append(("idd_analog_ua", analog))
            if logic_ua is not None:
                out.append(("idd_logic_ua", logic_ua))
                out.append(("idd_ua", analog + logic_ua))
            else:
                notes.append("no logic power report: idd_ua is left out")

    low = w["vdd"] < VDD_LOW
    high = w["ready"] > vddd_end / 2
    both = (low & high).astype(float)
    out.append(("ready_vdd_low_us", float(np.sum((both[1:] + both[:-1]) / 2 * np.diff(t))) / US))

    inputs = np.vstack([w["cmpd"], w["okd"], w["goodd"]])
    out.append(("vmax_logic_in_v", float(inputs.max())))
    excess = float((inputs.max(axis=0) - w["vddd"]).max())
    out.append(("logic_in_margin_mv", 100.0 - excess * 1e3))

    if not full:
        return out, notes
    more, more_notes = close_figures(w, vref)
    return out + more, notes + more_notes


def close_figures(w, vref):
    """V_REF's least value from the last fall of CAL (at VDD/2) to the end of the run, and that
    over the final V_REF; left out, with a note, when CAL never falls."""
    t = w["time"]
    falls = crossings(t, w["cal"], float(w["vdd"][-1]) / 2, "fall")
    if not falls:
        return [], ["CAL never falls: vref_min_after_cal is left out"]
    after = t >= falls[-1]
    least = min(float(np.min(w["vref"][after])), value_at(t, w["vref"], falls[-1]))
    return [("vref_min_after_cal", least), ("vref_min_after_cal_rel", least / vref)], []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", help="wrdata file of the run (relative to $SIGNOFF_DIR if set)")
    ap.add_argument("--logic-power", help="OpenSTA power report with a line 'logic_ua = number'")
    args = ap.parse_args(argv)

    def compute():
        w = read_wrdata(run_path(args.data), NEEDED)
        logic = read_logic_ua(args.logic_power) if args.logic_power else None
        return figures(w, logic)
    return report("startup post", compute)


if __name__ == "__main__":
    sys.exit(main())
