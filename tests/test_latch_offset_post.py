"""Known answers for the latch offset bench's post script (benches/post/latch_offset.py)."""
import numpy as np
import pytest

import latch_offset
from waves import WaveError

VDD = 3.3
PERIOD = 100e-9
T0 = 21e-9


def made_up_ramp(v_first, v_step, count, trip, decide=None, unresolved=()):
    """A ramp as the bench writes it: a strobe every PERIOD, vd rising v_step a strobe.

    decide(vd) gives Q for each strobe (INP - INM above trip by default); the strobes listed
    in unresolved leave sp and rp both low and Q at its last value.
    """
    decide = decide or (lambda v: v > trip)
    t = np.arange(0.0, T0 + count * PERIOD - 3e-9, 0.25e-9)
    phase = (t - (T0 - 1e-9)) % PERIOD
    started = t >= T0 - 1e-9
    clk = np.where(started & (phase < 62e-9), VDD, 0.0)
    vd = v_first + v_step * (t - T0) / PERIOD
    q = np.zeros_like(t)
    sp = np.zeros_like(t)
    rp = np.zeros_like(t)
    held = 0.0
    for k in range(count):
        tk = T0 + k * PERIOD
        decision = decide(v_first + v_step * k)
        high = (t >= tk + 3e-9) & (t < tk + 61e-9)
        if k not in unresolved:
            (sp if decision else rp)[high] = VDD
            held = VDD if decision else 0.0
        q[t >= tk + 4e-9] = held
    return {"time": t, "clk": clk, "vd": vd, "q": q, "sp": sp, "rp": rp}


def ramps(trip, **kwargs):
    """Coarse, middle and fine ramps about trip, placed as the deck places them."""
    coarse = made_up_ramp(-16e-3, 4e-3, 9, trip, **kwargs)
    high = -16e-3 + 4e-3 * np.ceil((trip + 16e-3) / 4e-3)
    middle = made_up_ramp(high - 5e-3, 0.5e-3, 13, trip, **kwargs)
    high = high - 5e-3 + 0.5e-3 * np.ceil((trip - high + 5e-3) / 0.5e-3)
    fine = made_up_ramp(high - 0.8e-3, 0.1e-3, 12, trip, **kwargs)
    return coarse, middle, fine


def offset_mv(*waves):
    return dict(latch_offset.figures(*waves)[0])["offset_mv"]


def test_known_offsets_of_both_signs():
    assert offset_mv(*ramps(3.27e-3)) == pytest.approx(3.27, abs=0.05)
    assert offset_mv(*ramps(-4.03e-3)) == pytest.approx(-4.03, abs=0.05)
    assert offset_mv(*ramps(0.51e-3)) == pytest.approx(0.51, abs=0.05)


def test_a_swapped_sign_fails():
    with pytest.raises(WaveError, match="swapped"):
        offset_mv(*ramps(2e-3, decide=lambda v: v < 2e-3))


def test_no_flip_fails():
    with pytest.raises(WaveError, match="no flip"):
        offset_mv(*ramps(20e-3))


def test_more_than_one_flip_fails():
    with pytest.raises(WaveError, match="3 flips"):
        offset_mv(*ramps(1e-3, decide=lambda v: v > 1e-3 and not 1.9e-3 < v < 2.1e-3))


def test_an_unresolved_strobe_fails():
    with pytest.raises(WaveError, match="did not resolve"):
        offset_mv(*ramps(1.03e-3, unresolved=(5,)))


def test_a_coarse_last_ramp_fails():
    coarse, middle, _ = ramps(1.03e-3)
    with pytest.raises(WaveError, match="steps 0.500 mV"):
        offset_mv(coarse, middle)


def test_a_short_first_ramp_fails():
    coarse = made_up_ramp(-8e-3, 2e-3, 9, 1.03e-3)
    with pytest.raises(WaveError, match="spans"):
        offset_mv(coarse, *ramps(1.03e-3)[1:])


def test_missing_or_garbled_input_fails(tmp_path):
    assert latch_offset.main([str(tmp_path / "none.dat"), str(tmp_path / "none.dat")]) != 0
    assert latch_offset.main([]) != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk vd q sp rp\n0 0 0 0 0\n1e-9 0 0 x 0 0\n")
    assert latch_offset.main([str(garbled), str(garbled)]) != 0
