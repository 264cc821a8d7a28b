"""Known answers for the DC command benches' own arithmetic (benches/dcsearch.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import dcsearch  # noqa: E402
from dcsearch import BenchError  # noqa: E402

T = np.arange(-40.0, 126.0, 5.0)


def test_box_tc_known_answer():
    v = 1.0 + 2e-3 * (T - T.min()) / (T.max() - T.min())      # 2 mV over 165 C at 1 V
    assert dcsearch.box_tc_ppm(T, v, 1.0) == pytest.approx(2e-3 / 165 * 1e6)
    assert dcsearch.box_tc_ppm(T, v[::-1], 1.0) == pytest.approx(2e-3 / 165 * 1e6)


def test_best_trim_finds_the_flat_code_in_both_orders():
    # slope of V_REF(T) is (code - 40) * 10 uV/C: code 40 is flat
    def sweep(code):
        return 1.0 + (code - 40) * 10e-6 * (T - 27) + 1.25e-3 * (code - 32)
    code, tc = dcsearch.best_trim(T, sweep(16), sweep(48), 16, 48)
    assert code == 40 and tc == pytest.approx(0, abs=1e-6)
    code, tc = dcsearch.best_trim(T, sweep(48), sweep(16), 48, 16)
    assert code == 40


def test_best_trim_clamps_to_the_range():
    def sweep(code):
        return 1.0 + (code - 90) * 10e-6 * (T - 27)
    code, tc = dcsearch.best_trim(T, sweep(16), sweep(48))
    assert code == 63 and tc > 0


def test_parse_figures():
    text = "noise\nvref = 1.0012\n sar_code = 30 \n"
    assert dcsearch.parse_figures(text, ["vref", "sar_code"]) == {"vref": 1.0012, "sar_code": 30}
    with pytest.raises(BenchError):
        dcsearch.parse_figures(text, ["psrr_db"])                      # missing
    with pytest.raises(BenchError):
        dcsearch.parse_figures(text + "vref = 1.1\n", ["vref"])       # twice
    with pytest.raises(BenchError):
        dcsearch.parse_figures("vref = 1.0.0\n", ["vref"])            # garbled


def test_read_sweep_garbled(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("temp v\n-40 1\n-35 1\n")
    with pytest.raises(BenchError):
        dcsearch.read_sweep(p)                                        # too short
    p.write_text("temp v\n" + "".join(f"{t} x\n" for t in range(6)))
    with pytest.raises(BenchError):
        dcsearch.read_sweep(p)
    with pytest.raises(BenchError):
        dcsearch.read_sweep(tmp_path / "none.dat")


def test_check_core_refuses_the_zero_state():
    with pytest.raises(BenchError):
        dcsearch.check_core({"vbe3_v": 0.01})
    dcsearch.check_core({"vbe3_v": 0.7})


def test_main_without_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert dcsearch.main(["spread"]) != 0
