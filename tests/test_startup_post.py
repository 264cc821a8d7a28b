"""Known answers for the start-up post script (benches/post/startup.py) on a made-up run."""
import numpy as np
import pytest

import startup
from waves import WaveError

US = 1e-6


def made_up_run(t_ready=70.0, t_vref=40.0, i_cal=50.0, i_after=40.0, offset_mv=-0.4,
                code=0b011110, ones=3, zeros=3, logic_peak=None, t_end=200.0):
    """A start-up run with known answers; times in us, currents in uA."""
    t = np.linspace(0, t_end, int(round(t_end * 100)) + 1)
    w = {"time": t * US}
    ramp = np.clip(t / 10, 0, 1)
    w["vdd"] = 3.3 * ramp
    w["vddd"] = 1.2 * ramp
    w["rstn"] = np.where(t >= 10, 1.2, 0.0)
    w["ready"] = np.where(t >= t_ready, 1.2, 0.0)
    w["calsat"] = np.zeros_like(t)
    # V_REF: 0 until t_vref - 1 us, then a line to exactly 1.0 at t_vref + 0 (crosses the lower
    # 0.5 % edge at t_vref - 0.005 us), then flat at 1.0
    w["vref"] = np.clip((t - (t_vref - 1)) / 1.0, 0, 1) * 1.0
    w["vinp"] = np.full_like(t, 0.7)
    w["vinm"] = 0.7 - offset_mv * 1e-3 * (t > t_ready)
    # strobes: a 1 us pulse every 4 us from 20 us while CAL is high (CAL falls at 60 us)
    w["cal"] = np.where(t < 60, 3.3, 0.0)
    w["strobe"] = np.zeros_like(t)
    w["q"] = np.zeros_like(t)
    decisions = [1] * ones + [0] * zeros
    for k, d in enumerate(decisions):
        t0 = 20 + 4 * k
        w["strobe"][(t >= t0) & (t < t0 + 1)] = 3.3
        w["q"][(t >= t0 + 0.2) & (t < t0 + 4)] = 3.3 * d
    for b in range(6):
        w[f"os{b}"] = np.full_like(t, 3.3 if code >> b & 1 else 0.0)
    w["cmpd"] = np.zeros_like(t)
    w["okd"] = w["vddd"].copy()
    w["goodd"] = w["vddd"].copy()
    if logic_peak is not None:
        w["cmpd"][10000] = w["vddd"][10000] + logic_peak
    w["ivdd"] = -np.where(t < t_ready, i_cal - 2, i_after - 2) * US
    w["ivddd"] = np.full_like(t, -2 * US)
    return w


def as_dict(w, logic=1.5):
    out, notes = startup.figures(w, logic)
    return dict(out), notes


def test_known_answers():
    f, notes = as_dict(made_up_run())
    assert not notes
    assert f["vref"] == pytest.approx(1.0, abs=1e-9)
    assert f["t_ready_us"] == pytest.approx(70.0, abs=0.02)
    assert f["t_start_us"] == pytest.approx(70.0, abs=0.02)
    assert f["offset_mv"] == pytest.approx(0.4, abs=1e-6)     # |mean| of a negative offset
    assert f["code"] == 30
    assert f["cal_sat"] == 0
    assert f["latch_ones"] == 3 and f["latch_zeros"] == 3
    assert f["idd_analog_ua"] == pytest.approx(50.0, rel=1e-3)
    assert f["idd_logic_ua"] == 1.5
    assert f["idd_ua"] == pytest.approx(51.5, rel=1e-3)
    assert f["vmax_logic_in_v"] == pytest.approx(1.2)
    assert f["logic_in_margin_mv"] == pytest.approx(100.0, abs=1e-6)


def test_t_start_picks_the_later_in_both_orders():
    f, _ = as_dict(made_up_run(t_ready=70, t_vref=40))
    assert f["t_start_us"] == pytest.approx(70.0, abs=0.02)
    f, _ = as_dict(made_up_run(t_ready=50, t_vref=90))
    assert f["t_start_us"] == pytest.approx(90.0 - 0.005, abs=0.02)


def test_idd_picks_the_larger_in_both_orders():
    f, _ = as_dict(made_up_run(i_cal=50, i_after=40))
    assert f["idd_analog_ua"] == pytest.approx(50.0, rel=1e-3)
    f, _ = as_dict(made_up_run(i_cal=40, i_after=60))
    assert f["idd_analog_ua"] == pytest.approx(60.0, rel=1e-3)


def test_latch_counts_and_code_are_not_swapped():
    f, _ = as_dict(made_up_run(ones=5, zeros=1, code=0b000001))
    assert (f["latch_ones"], f["latch_zeros"], f["code"]) == (5, 1, 1)


def test_logic_input_overshoot_is_seen():
    f, _ = as_dict(made_up_run(logic_peak=0.25))
    assert f["logic_in_margin_mv"] == pytest.approx(-150.0, abs=1e-6)


def test_ready_while_vdd_is_low_is_timed():
    w = made_up_run()
    t = w["time"] / US
    w["vdd"][(t > 120) & (t < 140)] = 2.0          # a dip of 20 us with READY left high
    f, _ = as_dict(w)
    assert f["ready_vdd_low_us"] == pytest.approx(20.0, abs=0.05)
    f, _ = as_dict(made_up_run())
    assert f["ready_vdd_low_us"] == 0


def test_no_ready_leaves_its_figures_out():
    f, notes = as_dict(made_up_run(t_ready=500))
    assert "t_start_us" not in f and "offset_mv" not in f and "idd_ua" not in f
    assert notes


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert startup.main([str(tmp_path / "none.dat")]) != 0
    bad = tmp_path / "bad.dat"
    bad.write_text("time vref\n0 1\n1e-6 nan\n2e-6 1\n")
    assert startup.main([str(bad)]) != 0
    short = tmp_path / "short.dat"
    short.write_text("time vref\n0 1\n1e-6 1\n2e-6 1\n")
    assert startup.main([str(short)]) != 0          # vectors missing


def test_logic_power_report(tmp_path):
    p = tmp_path / "power.txt"
    p.write_text("some header\nlogic_ua = 1.75\n")
    assert startup.read_logic_ua(p) == 1.75
    p.write_text("logic_ua = lots\n")
    with pytest.raises(WaveError):
        startup.read_logic_ua(p)
    with pytest.raises(WaveError):
        startup.read_logic_ua(tmp_path / "missing.txt")


def test_short_run_gives_offset_but_no_final_value():
    f, notes = as_dict(made_up_run(t_end=105.0))
    assert "vref" not in f and "t_start_us" not in f and "vref_min_after_cal_rel" not in f
    assert any("before 200 us" in n for n in notes)
    assert f["offset_mv"] == pytest.approx(0.4, abs=1e-6)
    assert f["t_ready_us"] == pytest.approx(70.0, abs=0.02)
    assert f["code"] == 30


def test_run_of_200_us_gives_the_final_value():
    f, _ = as_dict(made_up_run(t_end=200.0))
    assert f["vref"] == pytest.approx(1.0, abs=1e-9)
    assert "t_start_us" in f


def test_vref_dip_after_cal_known_answer():
    w = made_up_run()
    t = w["time"] / US
    w["vref"][(t > 50) & (t < 52)] = 0.3           # before CAL falls (60 us): not counted
    w["vref"][(t > 61) & (t < 63)] = 0.7
    f, notes = as_dict(w)
    assert not notes
    assert f["vref_min_after_cal"] == pytest.approx(0.7, abs=1e-9)
    assert f["vref_min_after_cal_rel"] == pytest.approx(0.7, abs=1e-9)
    w["vref"] *= 1.25
    f, _ = as_dict(w)
    assert f["vref_min_after_cal"] == pytest.approx(0.875, abs=1e-9)
    assert f["vref_min_after_cal_rel"] == pytest.approx(0.7, abs=1e-9)


def test_vref_dip_picks_the_least_in_both_orders():
    for first, second in ((0.8, 0.9), (0.9, 0.8)):
        w = made_up_run()
        t = w["time"] / US
        w["vref"][(t > 70) & (t < 71)] = first
        w["vref"][(t > 90) & (t < 91)] = second
        f, _ = as_dict(w)
        assert f["vref_min_after_cal"] == pytest.approx(0.8, abs=1e-9)


def test_vref_dip_counts_from_the_last_fall_of_cal():
    w = made_up_run()
    t = w["time"] / US
    w["cal"][(t > 100) & (t < 120)] = 3.3          # a second calibration
    w["vref"][(t > 80) & (t < 81)] = 0.5           # between the two: a supply dip
    w["vref"][(t > 125) & (t < 126)] = 0.95
    f, _ = as_dict(w)
    assert f["vref_min_after_cal"] == pytest.approx(0.95, abs=1e-9)


def test_vref_dip_missing_without_a_fall_of_cal(tmp_path):
    w = made_up_run()
    w["cal"][:] = 3.3
    f, notes = as_dict(w)
    assert "vref_min_after_cal" not in f and "vref_min_after_cal_rel" not in f
    assert any("CAL never falls" in n for n in notes)
    w = made_up_run()
    names = [n for n in startup.NEEDED if n != "cal"]
    p = tmp_path / "nocal.dat"
    p.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{w[n][k]:.9e}" for n in names) for k in range(0, len(w["time"]), 50)) + "\n")
    assert startup.main([str(p)]) != 0
