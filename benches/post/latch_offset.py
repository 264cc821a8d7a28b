"""Input offset of the latch from the latch_offset bench's ramps, coarse to fine.

The offset is the differential input V(INP) - V(INM) at which the decisions flip from Q = 0 to
Q = 1, so a latch with a positive offset needs INP above INM by that much to read 1.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, crossings, read_wrdata, report, run_path  # noqa: E402

NEEDED = ["clk", "vd", "q", "sp", "rp"]
SPAN = 15e-3
RESOLUTION = 0.1e-3

# sp and rp are read just before CLK falls (the end of the decision phase) and Q late in the
# reset phase, while the SR latch holds it
SP_READ = 0.06
Q_READ = 0.85


def strobes(w):
    """(input at each rising CLK edge, decision) for every strobe, checked.

    A decision counts only if exactly one of sp and rp is at a rail before CLK falls and Q holds
    the same value late in the reset phase; an unresolved latch holds the previous Q.
    """
    t, clk = w["time"], w["clk"]
    low, high = float(np.min(clk)), float(np.max(clk))
    if high - low < 1.0:
        raise WaveError(f"CLK does not toggle ({low:.3f} to {high:.3f} V)")
    half = (low + high) / 2
    rises = crossings(t, clk, half, "rise")
    falls = crossings(t, clk, half, "fall")
    if len(rises) < 3:
        raise WaveError(f"{len(rises)} strobes: too few to find a flip")
    period = float(np.median(np.diff(rises)))
    lo_rail, hi_rail = low + 0.1 * (high - low), low + 0.9 * (high - low)

    def level(name, when):
        if when > t[-1]:
            raise WaveError(f"{name} is read at {when * 1e9:.2f} ns, after the run's end")
        v = float(np.interp(when, t, w[name]))
        if v > hi_rail:
            return 1
        if v < lo_rail:
            return 0
        return None

    out = []
    for tr in rises:
        tf = next((f for f in falls if f > tr), None)
        if tf is None or tf > tr + period:
            raise WaveError(f"the strobe at {tr * 1e9:.2f} ns has no falling edge in its period")
        sp = level("sp", tf - SP_READ * period)
        rp = level("rp", tf - SP_READ * period)
        q = level("q", tr + Q_READ * period)
        if sp is None or rp is None or sp == rp:
            raise WaveError(f"the strobe at {tr * 1e9:.2f} ns did not resolve before CLK fell")
        if q != sp:
            raise WaveError(f"Q does not hold the decision of the strobe at {tr * 1e9:.2f} ns")
        out.append((float(np.interp(tr, t, w["vd"])), q))
    return out


def flip(points, what):
    """(last input read 0, first input read 1) of a rising ramp with exactly one flip."""
    vd = np.array([p[0] for p in points])
    q = np.array([p[1] for p in points])
    if np.any(np.diff(vd) <= 0):
        raise WaveError(f"{what}: the input does not rise from strobe to strobe")
    steps = np.nonzero(np.diff(q))[0]
    if len(steps) == 0:
        raise WaveError(f"{what}: no flip from {vd[0] * 1e3:.2f} to {vd[-1] * 1e3:.2f} mV "
                        f"(every decision {int(q[0])})")
    if len(steps) > 1:
        where = ", ".join(f"{vd[k + 1] * 1e3:.2f}" for k in steps)
        raise WaveError(f"{what}: {len(steps)} flips (at {where} mV)")
    k = int(steps[0])
    if q[k] != 0:
        raise WaveError(f"{what}: Q falls as INP rises above INM (the sign is swapped)")
    return float(vd[k]), float(vd[k + 1])


def figures(*ramps):
    """offset_mv from the ramps in order: the first must span +-SPAN, the last must step by
    RESOLUTION or less, and every one must hold exactly one flip."""
    if len(ramps) < 2:
        raise WaveError(f"{len(ramps)} ramp(s): a coarse and a fine one at least")
    first = strobes(ramps[0])
    if first[0][0] > -SPAN or first[-1][0] < SPAN:
        raise WaveError(f"the first ramp spans {first[0][0] * 1e3:.2f} to "
                        f"{first[-1][0] * 1e3:.2f} mV, not +-{SPAN * 1e3:.0f} mV")
    for k, ramp in enumerate(ramps):
        points = first if k == 0 else strobes(ramp)
        below, above = flip(points, f"ramp {k + 1}")
    step = float(np.max(np.diff([p[0] for p in points])))
    if step > RESOLUTION * 1.01:
        raise WaveError(f"the last ramp steps {step * 1e3:.3f} mV a strobe, "
                        f"over {RESOLUTION * 1e3:.1f} mV")
    return [("offset_mv", (below + above) / 2 * 1e3)], []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: latch_offset.py COARSE [MIDDLE ...] FINE", file=sys.stderr)
        return 2
    return report("latch_offset post",
                  lambda: figures(*[read_wrdata(run_path(a), NEEDED) for a in argv]))


if __name__ == "__main__":
    sys.exit(main())
