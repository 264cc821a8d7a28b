#!/usr/bin/env python3
"""The model's long records for each corner, from the model bench's model_params.json."""
import argparse
import csv
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import girder_vref as model  # noqa: E402

DRAWS = 1000
SEED = 1
FINE_TEMPS = np.arange(-40.0, 126.0, 1.0)


def find_params(runs, corner):
    """The one model_params.json under runs/<corner>/ (a `signoff sim --out` folder)."""
    found = glob.glob(os.path.join(runs, corner, "**", "model_params.json"), recursive=True)
    if len(found) != 1:
        raise ValueError(f"expected one model_params.json under {os.path.join(runs, corner)}, "
                         f"found {len(found)}: run the model bench at {corner} first")
    return found[0]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{x:.9g}" if isinstance(x, float) else x for x in row])


def sweeps(p, out, corner):
    transfer = [(int(code), *(float(model.calibrated_vref(t, p.vdd, code, p)) for t in (-40.0, 27.0, 125.0)))
                for code in model.CODES]
    write_csv(os.path.join(out, f"trim_transfer_{corner}.csv"),
              ["code", "vref_m40", "vref_27", "vref_125"], transfer)

    rows = model.spread(p, draws=DRAWS, seed=SEED)
    write_csv(os.path.join(out, f"spread_{corner}.csv"), ["draw", "vref", "offset_mv"],
              [(i, vref, offset) for i, (vref, offset) in enumerate(rows)])

    tcs = [(int(code), model.tc_of_code(code, p)) for code in model.CODES]
    write_csv(os.path.join(out, f"tc_by_code_{corner}.csv"), ["code", "tc_ppm"], tcs)

    best = int(np.argmin([tc for _, tc in tcs]))
    curve = model.calibrated_vref(FINE_TEMPS, p.vdd, best, p)
    write_csv(os.path.join(out, f"vref_temp_{corner}.csv"), ["temp", "vref"],
              [(float(t), float(v)) for t, v in zip(FINE_TEMPS, curve)])

    vref = np.array([r[0] for r in rows])
    offset = np.array([r[1] for r in rows])
    return (f"{corner}: best code {best}, box TC {tcs[best][1]:.2f} ppm/C, V_REF(27 C) "
            f"{float(model.calibrated_vref(27.0, p.vdd, best, p)):.4f} V; {DRAWS} draws at TRIM 32: "
            f"sigma/mean {np.std(vref, ddof=1) / np.mean(vref):.5f}, offset after calibration "
            f"{offset.min():.3f} to {offset.max():.3f} mV")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("runs", help="folder of the model bench's runs, one sub-folder a corner")
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--out", help="folder of the CSV files (default RUNS/sweeps)")
    args = ap.parse_args(argv)
    out = args.out or os.path.join(args.runs, "sweeps")
    os.makedirs(out, exist_ok=True)
    try:
        for corner in args.corners:
            path = find_params(args.runs, corner)
            print(f"{path}: " + sweeps(model.read_params(path), out, corner))
    except ValueError as e:
        print(f"sweeps: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
