"""Known answers for the sign bench's post script (benches/post/sign.py)."""
import numpy as np
import pytest

import sign
from test_startup_post import made_up_run
from waves import WaveError


def run_with(boff_mv, code):
    w = made_up_run(code=code)
    w["boff"] = np.full_like(w["time"], boff_mv * 1e-3)
    return dict(sign.figures(w)[0])


def test_correction_opposite_to_the_offset_in_both_signs():
    assert run_with(5.0, 22)["corr_lsb"] == 10        # +5 mV: correction down to 22
    assert run_with(-5.0, 42)["corr_lsb"] == 10       # -5 mV: correction up to 42


def test_a_swapped_sign_shows():
    assert run_with(5.0, 42)["corr_lsb"] == -10
    assert run_with(-5.0, 22)["corr_lsb"] == -10


def test_no_offset_fails():
    w = made_up_run()
    w["boff"] = np.zeros_like(w["time"])
    with pytest.raises(WaveError):
        sign.figures(w)


def test_missing_input_fails(tmp_path):
    assert sign.main([str(tmp_path / "none.dat")]) != 0
    assert sign.main([]) != 0
