"""Known answers for the long spread record's reader (benches/spread_long.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import spread_long as sl  # noqa: E402


def write_sample(root, corner, i, text):
    d = root / "spec" / "spread" / f"{corner}_temp_27_sample_{i}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_sigma_over_mean_known_answer():
    ratio, mean = sl.sigma_over_mean([0.99, 1.01])
    assert mean == pytest.approx(1.0)
    assert ratio == pytest.approx(math.sqrt(2) * 0.01, rel=1e-9)   # n - 1 in the denominator
    ratio, _ = sl.sigma_over_mean([0.98, 1.02])
    assert ratio == pytest.approx(2 * math.sqrt(2) * 0.01, rel=1e-9)
    with pytest.raises(sl.RecordError):
        sl.sigma_over_mean([1.0])


def test_corner_values_reads_every_sample(tmp_path):
    for i, v in enumerate((1.001, 0.999, 1.003), start=1):
        write_sample(tmp_path, "tt", i, f"vref = {v}\ncode = 32\n")
    write_sample(tmp_path, "fast_hot", 1, "vref = 0.997\ncode = 31\n")
    assert sl.corner_values(str(tmp_path), "tt", 3) == [1.001, 0.999, 1.003]
    with pytest.raises(sl.RecordError):                 # a sample short of the plan
        sl.corner_values(str(tmp_path), "tt", 4)


def test_missing_or_garbled_sample_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "code = 32\n")
    with pytest.raises(sl.RecordError):
        sl.corner_values(str(tmp_path), "tt", 1)
    with pytest.raises(sl.RecordError):
        sl.sample_vref(str(tmp_path / "nothing.log"))
    (tmp_path / "nan.log").write_text("vref = nan-ish\n")
    with pytest.raises(sl.RecordError):
        sl.sample_vref(str(tmp_path / "nan.log"))
    (tmp_path / "two.log").write_text("vref = 1.0\nvref = 1.1\n")
    with pytest.raises(sl.RecordError):
        sl.sample_vref(str(tmp_path / "two.log"))
    (tmp_path / "zero.log").write_text("vref = 0\n")
    with pytest.raises(sl.RecordError):
        sl.sample_vref(str(tmp_path / "zero.log"))
    with pytest.raises(sl.RecordError):
        sl.corner_values(str(tmp_path / "no_run"), "tt", 1)
