"""Figures of the sign bench, from its wrdata waveforms."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import startup  # noqa: E402
from waves import WaveError, read_wrdata, report, run_path  # noqa: E402

NEEDED = [n for n in startup.NEEDED] + ["boff"]


def figures(w):
    base, notes = startup.figures(w, None)
    f = dict(base)
    boff = float(w["boff"][-1])
    if abs(boff) < 1e-4:
        raise WaveError(f"the offset put in is {boff * 1e3:.3f} mV: no sign to test")
    out = [("boff_mv", boff * 1e3), ("code", f["code"])]
    if "offset_mv" in f:
        out.append(("corr_lsb", (32 - f["code"]) * (1 if boff > 0 else -1)))
        out.append(("residual_mv", f["offset_mv"]))
    return out, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: sign.py DATA", file=sys.stderr)
        return 2
    return report("sign post", lambda: figures(read_wrdata(run_path(argv[0]), NEEDED)))


if __name__ == "__main__":
    sys.exit(main())
