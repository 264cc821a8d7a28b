"""Known answers for the waveform helpers (benches/post/waves.py)."""
import numpy as np
import pytest

from waves import WaveError, crossings, mean_window, read_wrdata, settle_time, value_at


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 4, 401)
    y = np.where(t < 2, t, 4 - t)           # up to 2 at t = 2, back to 0
    assert crossings(t, y, 0.5, "rise") == pytest.approx([0.5], abs=1e-9)
    assert crossings(t, y, 0.5, "fall") == pytest.approx([3.5], abs=1e-9)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1, "up")


def test_mean_window_known_answer():
    t = np.linspace(0, 10, 11)
    assert mean_window(t, t, 0, 2) == pytest.approx(1.0)        # mean of y = t over [0, 2]
    assert mean_window(t, t, 2.5, 3.5) == pytest.approx(3.0)    # window between time points


def test_mean_window_outside_run_fails():
    t = np.linspace(0, 10, 11)
    with pytest.raises(WaveError):
        mean_window(t, t, 5, 12)
    with pytest.raises(WaveError):
        mean_window(t, t, 3, 3)


def test_value_at_outside_fails():
    t = np.linspace(0, 1, 5)
    assert value_at(t, 2 * t, 0.5) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        value_at(t, t, 1.5)


def test_settle_time_known_answer():
    t = np.linspace(0, 10, 10001)
    y = 1 - np.exp(-t)                       # reaches 1 % of 1.0 at t = ln 100 = 4.605
    assert settle_time(t, y, 1.0, 0.01) == pytest.approx(np.log(100), abs=2e-3)


def test_settle_time_from_above():
    t = np.linspace(0, 10, 10001)
    y = 1 + np.exp(-t)
    assert settle_time(t, y, 1.0, 0.01) == pytest.approx(np.log(100), abs=2e-3)


def test_settle_time_not_settled_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(WaveError):
        settle_time(t, t, 0.5, 0.01)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "nothing.dat")
    p = tmp_path / "bad.dat"
    p.write_text("time a\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(WaveError):
        read_wrdata(p)
    p.write_text("time a\n0 1\n1e-6 2 3\n2e-6 3\n")
    with pytest.raises(WaveError):
        read_wrdata(p)
    p.write_text("time a\n0 1\n1e-6 2\n2e-6 3\n")
    assert read_wrdata(p)["a"][2] == 3
    with pytest.raises(WaveError):
        read_wrdata(p, needed=["a", "b"])
