#!/usr/bin/env python3
"""The long spread record: V_REF's sigma/mean at 27 C, TRIM 32, over mismatch draws that CI
does not use, written to doc/spread-long.md (`make spread-long`, outside CI).

Each corner runs `signoff sim signoff/girder_vref.toml spread --corner C --samples N --seed S`;
the figure is read back from every sample's own `vref = number` line, so a sample that gave no
figure fails the record instead of shrinking it.
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys

CONFIG = "signoff/girder_vref.toml"
# corner, draws, seed: signoff deals sample i of seed S the ngspice seed S * 10000 + i, and CI
# uses the seeds 1 to 30 alone
PLAN = (("tt", 200, 1001), ("slow_cold", 100, 2001), ("fast_hot", 100, 3001))
LIMIT = 0.0045
VREF_LINE = re.compile(r"^\s*vref\s*=\s*(\S+)\s*$", re.M)


class RecordError(Exception):
    """A sample is missing or its output can't be read."""


def sample_vref(path):
    """V_REF of one sample from its command.log (one line `vref = number`)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from e
    found = VREF_LINE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{path}: expected one line 'vref = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as e:
        raise RecordError(f"{path}: 'vref' is not a number: {found[0]!r}") from e
    if not 0.5 < value < 1.5:
        raise RecordError(f"{path}: vref = {value} V is not a reference's output")
    return value


def corner_values(run_dir, corner, samples):
    """V_REF of every sample of one corner's run; each of the `samples` folders must be there."""
    spread_dir = os.path.join(run_dir, "spec", "spread")
    try:
        names = sorted(n for n in os.listdir(spread_dir)
                       if n.startswith(f"{corner}_") and "_sample_" in n)
    except OSError as e:
        raise RecordError(f"cannot list {spread_dir}: {e}") from e
    if len(names) != samples:
        raise RecordError(f"{spread_dir}: {len(names)} sample folders of {corner}, expected {samples}")
    return [sample_vref(os.path.join(spread_dir, n, "command.log")) for n in names]


def sigma_over_mean(values):
    """sigma (n - 1 in the denominator) over the mean."""
    n = len(values)
    if n < 2:
        raise RecordError("fewer than two samples")
    mean = sum(values) / n
    var = sum((v - mean) ** 2 for v in values) / (n - 1)
    return math.sqrt(var) / mean, mean


def table(results):
    """Markdown rows of (corner, samples, seed, mean, sigma/mean, relative uncertainty)."""
    rows = ["| Corner | Draws | Seed | Mean V_REF (V) | sigma/mean | Limit | Uncertainty of sigma |",
            "|---|---|---|---|---|---|---|"]
    for corner, n, seed, mean, ratio in results:
        verdict = "met" if ratio <= LIMIT else "missed"
        rows.append(f"| {corner} | {n} | {seed} | {mean:.5f} | {ratio:.5f} ({verdict}) | {LIMIT} | "
                    f"about {100 / math.sqrt(2 * (n - 1)):.0f} % |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/spread-long", help="run folders, one per corner")
    ap.add_argument("--record", default="doc/spread-long.md")
    ap.add_argument("-j", "--cores", type=int, default=2)
    ap.add_argument("--read-only", action="store_true", help="read finished runs, run nothing")
    args = ap.parse_args(argv)
    commands, results = [], []
    # the state that is simulated: taken before the runs, since a run takes the better part of
    # an hour and the checkout may move on meanwhile
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    for corner, n, seed in PLAN:
        run_dir = os.path.join(args.out, corner)
        cmd = ["signoff", "sim", CONFIG, "spread", "--corner", corner, "--samples", str(n),
               "--seed", str(seed), "--out", run_dir, "-j", str(args.cores)]
        commands.append(" ".join(cmd))
        if not args.read_only:
            res = subprocess.run(cmd)
            if res.returncode != 0:
                print(f"spread-long: {' '.join(cmd)} exited {res.returncode}", file=sys.stderr)
                return 1
        try:
            ratio, mean = sigma_over_mean(corner_values(run_dir, corner, n))
        except RecordError as e:
            print(f"spread-long: {e}", file=sys.stderr)
            return 1
        results.append((corner, n, seed, mean, ratio))
    text = f"""# The long spread record

Written by benches/spread_long.py (`make spread-long`), outside CI, on {datetime.date.today()}
from commit {commit}{' with uncommitted changes' if dirty else ''}: V_REF at 27 C, TRIM 32, after the
offset search, over mismatch draws on seeds that CI does not use (CI's vref_spread uses the seeds
1 to 30). Every whole-IP bench simulates the drawn core as extracted, as in CI. The aim is
sigma/mean {LIMIT} or less at every corner (the locked vref_spread allows 0.00667 on CI's 30).

{table(results)}

The uncertainty is that of a sigma estimated from that many draws (one standard error).

Commands:

""" + "\n".join(f"    {c}" for c in commands) + "\n"
    with open(args.record, "w") as f:
        f.write(text)
    print(table(results))
    return 0 if all(r[4] <= LIMIT for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
