"""The model's long records (model/sweeps.py) from a recorded parameter set."""
import csv
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import girder_vref as model  # noqa: E402
import sweeps  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_tt.json")


def read_csv(path):
    with open(path) as f:
        rows = list(csv.reader(f))
    return rows[0], [[float(x) for x in row] for row in rows[1:]]


@pytest.fixture
def runs(tmp_path):
    with open(CASE) as f:
        case = json.load(f)
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    model.write_params(folder / "model_params.json", model.Params.from_dict(case["params"]))
    return tmp_path, case


def test_sweeps_write_the_four_records(runs):
    path, case = runs
    assert sweeps.main([str(path), "tt"]) == 0
    out = path / "sweeps"
    header, rows = read_csv(out / "trim_transfer_tt.csv")
    assert header == ["code", "vref_m40", "vref_27", "vref_125"] and len(rows) == 64
    assert all(b[2] > a[2] for a, b in zip(rows, rows[1:]))        # monotonic in code at 27 C
    header, rows = read_csv(out / "tc_by_code_tt.csv")
    assert header == ["code", "tc_ppm"] and len(rows) == 64
    best = min(rows, key=lambda r: r[1])[0]
    assert best == case["trim"]
    header, rows = read_csv(out / "vref_temp_tt.csv")
    assert header == ["temp", "vref"] and rows[0][0] == -40 and rows[-1][0] == 125
    assert max(abs(r[1] - 1.0) for r in rows) < 0.005
    header, rows = read_csv(out / "spread_tt.csv")
    assert header == ["draw", "vref", "offset_mv"] and len(rows) == sweeps.DRAWS
    assert [r[0] for r in rows] == list(range(sweeps.DRAWS))


def test_sweeps_fail_without_a_run(runs):
    path, _ = runs
    assert sweeps.main([str(path), "tt", "slow_cold"]) != 0
    (path / "tt" / "spec" / "model" / "tt" / "model_params.json").write_text("{")
    assert sweeps.main([str(path), "tt"]) != 0
