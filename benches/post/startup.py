"""Figures of a whole-IP start-up run, from its wrdata waveforms."""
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
