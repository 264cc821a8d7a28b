"""Waveform helpers of the post scripts.

Runs write wrdata under wr_vecnames and wr_singlescale: a header of vector names, then a row a
time point. Input that can't be read in full raises WaveError, so a broken run never becomes a
figure.
"""
import math
import os
import sys

import numpy as np


class WaveError(Exception):
    """The run's waveforms are missing, garbled or do not hold what a figure needs."""


def read_wrdata(path, needed=()):
    """Read a wrdata file into {name: array}; every vector in `needed` must be there."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two time points")
    names = [n.strip().lower() for n in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first column is not time (header {lines[0][:80]!r})")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WaveError(f"{path}:{k}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise WaveError(f"{path}:{k}: not a number: {e}") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {n: data[:, i] for i, n in enumerate(names)}
    missing = [n for n in needed if n.lower() not in waves]
    if missing:
        raise WaveError(f"{path}: vectors missing: {', '.join(missing)}")
    return waves


def crossings(t, y, level, edge):
    """Times where y crosses `level` going up (edge='rise') or down (edge='fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = y > level
    out = []
    for i in range(1, len(t)):
        if edge == "rise" and above[i] and not above[i - 1]:
            pass
        elif edge == "fall" and above[i - 1] and not above[i]:
            pass
        else:
            continue
        dy = y[i] - y[i - 1]
        frac = 0.0 if dy == 0 else (level - y[i - 1]) / dy
        out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return out


def value_at(t, y, when):
    """y at time `when`, interpolated; `when` must lie inside the run."""
    if when < t[0] or when > t[-1]:
        raise WaveError(f"time {when:.3e} s is outside the run ({t[0]:.3e} to {t[-1]:.3e} s)")
    return float(np.interp(when, t, y))


def mean_window(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the simulator's own time points)."""
    if not t1 > t0:
        raise WaveError(f"empty window {t0:.3e} to {t1:.3e} s")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise WaveError(f"window {t0:.3e} to {t1:.3e} s is outside the run "
                        f"({t[0]:.3e} to {t[-1]:.3e} s)")
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def settle_time(t, y, final, tol_rel):
    """First time after which y stays within tol_rel * |final| of `final` to the end of the run.

    Returns t[0] when y is inside the band throughout; raises when y is outside at the end.
    """
    band = tol_rel * abs(final)
    if not band > 0 or not math.isfinite(band):
        raise WaveError(f"bad settling band for final value {final!r}")
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise WaveError("the waveform is outside its settling band at the end of the run")
    if not outside.any():
        return float(t[0])
    k = int(np.nonzero(outside)[0][-1])      # last point outside; k + 1 is inside
    edge = final + band if y[k] > final else final - band
    dy = y[k + 1] - y[k]
    frac = 0.0 if dy == 0 else (edge - y[k]) / dy
    return float(t[k] + min(max(frac, 0.0), 1.0) * (t[k + 1] - t[k]))


def run_path(path):
    """A run's file: as given when absolute, else inside the run folder ($SIGNOFF_DIR) if set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def report(tag, compute):
    """Print the figures that compute() returns as `name = number` lines, and its notes on
    stderr; a WaveError is reported and gives exit status 2."""
    try:
        out, notes = compute()
    except WaveError as e:
        print(f"{tag}: {e}", file=sys.stderr)
        return 2
    for name, value in out:
        print(f"{name} = {value:.6g}")
    for n in notes:
        print(f"{tag}: {n}", file=sys.stderr)
    return 0
