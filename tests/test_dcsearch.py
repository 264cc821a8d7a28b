"""Known answers for the DC command benches' own arithmetic (benches/dcsearch.py)."""
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import dcsearch  # noqa: E402
from dcsearch import BenchError  # noqa: E402

T = np.arange(-40.0, 126.0, 5.0)
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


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


def test_read_sweep_keeps_the_first_point_without_a_header(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("".join(f"{t} {1 + t * 1e-5}\n" for t in range(-40, 130, 5)))
    t, v = dcsearch.read_sweep(p)
    assert t[0] == -40 and len(t) == 34
    p.write_text("temp v\n" + p.read_text())
    t, v = dcsearch.read_sweep(p)
    assert t[0] == -40 and len(t) == 34


def fake_tc_runs(monkeypatch, flat_code, v27):
    """ngspice stood in for by sweeps whose slope is (code - flat_code) * 10 uV/C."""
    decks = {}

    def sweep(code):
        return 1.0 + (code - flat_code) * 10e-6 * (T - 27)

    def run(deck, work, name):
        decks[name] = deck
        if name == "tc_sweeps":
            for tag, code in (("a", dcsearch.TRIM_A), ("b", dcsearch.TRIM_B)):
                np.savetxt(os.path.join(work, f"tc_{tag}.dat"), np.column_stack([T, sweep(code)]))
            return "sar_code = 30\nvbe3_v = 0.63\nvref = 1.0\n"
        np.savetxt(os.path.join(work, "tc_check.dat"), np.column_stack([T, sweep(flat_code)]))
        return f"vref27 = {v27}\n"
    monkeypatch.setattr(dcsearch, "run_ngspice", run)
    return decks


def test_tc_prints_the_best_code_and_vref_at_it(monkeypatch, tmp_path):
    decks = fake_tc_runs(monkeypatch, 29, 1.0021)
    f = dict(dcsearch.mode_tc("/r", "h.spice", "n.spice", str(tmp_path)))
    assert f["best_code"] == 29 and f["vref_best"] == pytest.approx(1.0021)
    assert ".param code=30 cal=0 trim=29" in decks["tc_check"]
    decks = fake_tc_runs(monkeypatch, 44, 0.9987)
    f = dict(dcsearch.mode_tc("/r", "h.spice", "n.spice", str(tmp_path)))
    assert f["best_code"] == 44 and f["vref_best"] == pytest.approx(0.9987)


def test_offsets_pick_the_larger_magnitude_in_both_orders():
    f = dict(dcsearch.offsets({"offset_cold_mv": -0.62, "offset_hot_mv": 0.31}))
    assert f["offset_drift_mv"] == pytest.approx(0.62)
    assert f["offset_cold_mv"] == -0.62 and f["offset_hot_mv"] == 0.31
    f = dict(dcsearch.offsets({"offset_cold_mv": 0.31, "offset_hot_mv": -0.62}))
    assert f["offset_drift_mv"] == pytest.approx(0.62)


def fake_drift_run(monkeypatch, text):
    decks = []

    def run(deck, work, name):
        decks.append(deck)
        return text
    monkeypatch.setattr(dcsearch, "run_ngspice", run)
    return decks


def test_drift_known_answer(monkeypatch):
    decks = fake_drift_run(monkeypatch, "sar_code = 35\noffset_cold_mv = 0.21\n"
                           "offset_hot_mv = -0.47\nvbe3_cold_v = 0.73\nvbe3_hot_v = 0.44\n")
    f = dict(dcsearch.mode_drift("/r", "h.spice", "n.spice", "/w"))
    assert f["offset_drift_mv"] == pytest.approx(0.47) and f["code"] == 35
    deck = decks[0]
    assert "dc temp 27 27 1" in deck and "dc temp -40.0 125.0 165.0" in deck
    assert "Rmeas xa.amp_out meas_ref {rmeas}" in deck and "Emeas meas_ref 0 xa.vgr 0 1" in deck
    assert "v(xa.xblocks.vbe3) - v(xa.rct)" in deck and "vref_analog" in deck
    for b in range(6):
        assert deck.count(f"\nRos{b} os{b}_src OS_D{b} 1k") == 1


def test_drift_refuses_missing_figures_and_a_stopped_core(monkeypatch):
    fake_drift_run(monkeypatch, "sar_code = 35\noffset_cold_mv = 0.21\n"
                   "vbe3_cold_v = 0.73\nvbe3_hot_v = 0.44\n")
    with pytest.raises(BenchError):
        dcsearch.mode_drift("/r", "h.spice", "n.spice", "/w")
    fake_drift_run(monkeypatch, "sar_code = 35\noffset_cold_mv = 0.21\n"
                   "offset_hot_mv = -0.47\nvbe3_cold_v = 0.73\nvbe3_hot_v = 0.01\n")
    with pytest.raises(BenchError):
        dcsearch.mode_drift("/r", "h.spice", "n.spice", "/w")


def test_search_load_only_while_cal_is_high():
    deck = dcsearch.deck_text("/r", "h.spice", "n.spice", "op")
    assert ".param rmeas = {1e4 + (1 - cal) * 1e15}" in deck
    assert "Rmeas xa.amp_out meas_ref {rmeas}" in deck and "Emeas meas_ref 0 xa.vgr 0 1" in deck
    for cal, ohms in ((1, 1e4), (0, 1e15 + 1e4)):
        assert 1e4 + (1 - cal) * 1e15 == ohms


def test_a_failed_run_is_tried_again_at_another_gmin(monkeypatch, tmp_path):
    seen = []

    def once(deck, work, name):
        seen.append(re.search(r"gmin=(\S+)", deck).group(1))
        (tmp_path / f"{name}.log").write_text("log")
        return "vref = 1.0\n" if len(seen) == 2 else None
    monkeypatch.setattr(dcsearch, "run_once", once)
    monkeypatch.setattr(dcsearch, "write_spiceinit", lambda work: None)
    assert dcsearch.run_ngspice("x\n.option rshunt=1e12 gmin=1e-15\n", str(tmp_path), "r") == "vref = 1.0\n"
    assert seen == ["1e-15", "1e-12"]
    seen.clear()
    monkeypatch.setattr(dcsearch, "run_once", lambda deck, work, name: (
        seen.append(1), (tmp_path / f"{name}.log").write_text("log"), None)[-1])
    with pytest.raises(BenchError):
        dcsearch.run_ngspice(".option gmin=1e-15\n", str(tmp_path), "r")
    assert len(seen) == len(dcsearch.GMINS)


def levels_of(control, prefix):
    """Each source's level from the bit_sources lines, in units of the logic supply."""
    found = re.findall(r"let level = vddd_level \* \(floor\((\w+) / (\d+)\) - 2 \* floor\(\1 / "
                       r"(\d+)\)\)\n\s*alter " + prefix + r"(\d) dc = level", control)
    return found


def test_bit_sources_set_the_bits_of_a_known_code():
    lines = dcsearch.bit_sources("vtr", "45")
    found = levels_of(lines, "vtr")
    assert [int(b) for *_, b in found] == [5, 4, 3, 2, 1, 0]
    bits = [math.floor(45 / int(low)) - 2 * math.floor(45 / int(high)) for _, low, high, _ in found]
    assert bits == [1, 0, 1, 1, 0, 1]
    bits = [math.floor(18 / int(low)) - 2 * math.floor(18 / int(high)) for _, low, high, _ in found]
    assert bits == [0, 1, 0, 0, 1, 0]


def test_search_alters_the_code_and_resets_once_after_it():
    ctl = dcsearch.sar_control("op", hold=["alterparam trim = 29"])
    assert len(levels_of(ctl, "vos")) == 6 and "alterparam code = $&trial" not in ctl
    assert ctl.count("reset") == 1 and ctl.rstrip().endswith("reset")
    assert ctl.index(dcsearch.SEARCH_OPTIONS) < ctl.index("while bit > 0.5")
    for line in ("alterparam code = $&code", "alterparam cal = 0", "alterparam trim = 29"):
        assert ctl.index("\nend\n") < ctl.index(line) < ctl.index("reset")
    assert ctl.index("let level = 0") < ctl.index("  op\n")


def test_a_failed_search_is_tried_with_the_deck_options_before_another_gmin(monkeypatch, tmp_path):
    seen = []

    def once(deck, work, name):
        seen.append((re.search(r"gmin=(\S+)", deck).group(1), dcsearch.SEARCH_OPTIONS in deck))
        (tmp_path / f"{name}.log").write_text("log")
        return "sar_code = 31\n" if len(seen) == 2 else None
    monkeypatch.setattr(dcsearch, "run_once", once)
    monkeypatch.setattr(dcsearch, "write_spiceinit", lambda work: None)
    deck = ".option rshunt=1e12 gmin=1e-15\n.control\n" + dcsearch.sar_control("op") + "\n.endc\n"
    assert dcsearch.run_ngspice(deck, str(tmp_path), "r") == "sar_code = 31\n"
    assert seen == [("1e-15", True), ("1e-15", False)]
    assert (tmp_path / "r.gmin1e-15.log").exists()
    seen.clear()
    monkeypatch.setattr(dcsearch, "run_once", lambda deck, work, name: (
        seen.append(dcsearch.SEARCH_OPTIONS in deck), (tmp_path / f"{name}.log").write_text("log"),
        None)[-1])
    with pytest.raises(BenchError):
        dcsearch.run_ngspice(deck, str(tmp_path), "r")
    assert seen == [True, False] * len(dcsearch.GMINS)
    assert (tmp_path / "r.gmin1e-13.plain.log").exists()


VDD = np.arange(2.7, 3.6001, 0.05)


def test_line_regulation_known_answer_in_both_signs():
    slope, low, high = dcsearch.line_regulation(VDD, 1.0 + 1.5e-3 * (VDD - 2.7))
    assert slope == pytest.approx(1.5) and low == pytest.approx(1.0)
    assert high == pytest.approx(1.00135)
    slope, low, high = dcsearch.line_regulation(VDD, 1.0 - 0.4e-3 * (VDD - 2.7))
    assert slope == pytest.approx(0.4) and high < low


def test_line_regulation_of_a_recorded_sweep():
    # the typical corner's sweep as the bench wrote it: 1.0004835 V at 2.7 V, 1.0021405 V at 3.6 V
    vdd, vref = dcsearch.read_sweep(os.path.join(CASES, "line_reg_tt.dat"))
    slope, low, high = dcsearch.line_regulation(vdd, vref)
    assert slope == pytest.approx((1.0021404899 - 1.0004834683) / 0.9 * 1e3, rel=1e-6)
    assert low == pytest.approx(1.0004834683) and high == pytest.approx(1.0021404899)


def test_line_regulation_refuses_a_short_or_reversed_sweep():
    with pytest.raises(BenchError):
        dcsearch.line_regulation(VDD[:-2], 1.0 + 0 * VDD[:-2])              # stopped at 3.5 V
    with pytest.raises(BenchError):
        dcsearch.line_regulation(VDD[::-1], 1.0 + 0 * VDD)                  # downwards
    with pytest.raises(BenchError):
        dcsearch.line_regulation(VDD, 0 * VDD)                              # no reference


def test_line_reg_garbled_sweep_fails():
    with pytest.raises(BenchError):
        dcsearch.read_sweep(os.path.join(CASES, "line_reg_garbled.dat"))


def fake_line_run(monkeypatch, text, sweep_file):
    decks = []

    def run(deck, work, name):
        decks.append(deck)
        with open(sweep_file) as src, open(os.path.join(work, dcsearch.LINE_FILE), "w") as dst:
            dst.write(src.read())
        return text
    monkeypatch.setattr(dcsearch, "run_ngspice", run)
    return decks


def test_line_reg_holds_the_code_and_sweeps_vdd(monkeypatch, tmp_path):
    decks = fake_line_run(monkeypatch, "sar_code = 31\nvbe3_lo_v = 0.6299\nvbe3_hi_v = 0.6301\n",
                          os.path.join(CASES, "line_reg_tt.dat"))
    f = dict(dcsearch.mode_line_reg("/r", "h.spice", "n.spice", str(tmp_path)))
    assert f["line_reg_mv_v"] == pytest.approx(1.84113, rel=1e-4) and f["code"] == 31
    assert f["vref_2v7"] == pytest.approx(1.0004835) and f["vref_3v6"] == pytest.approx(1.0021405)
    deck = decks[0]
    assert len(decks) == 1 and deck.count("while bit > 0.5") == 1
    assert deck.index("alterparam cal = 0") < deck.index("reset") < deck.index(
        "dc Vvdd 2.7 3.6 0.05")
    assert "Vvdd vdd_src 0 DC {vdd}" in deck and ".param code=32 cal=1 trim=32" in deck


def test_line_reg_refuses_garbled_output(monkeypatch, tmp_path):
    fake_line_run(monkeypatch, "sar_code = 31\nvbe3_lo_v = 0.6299\n",
                  os.path.join(CASES, "line_reg_tt.dat"))
    with pytest.raises(BenchError):
        dcsearch.mode_line_reg("/r", "h.spice", "n.spice", str(tmp_path))     # one end missing
    fake_line_run(monkeypatch, "sar_code = 31\nvbe3_lo_v = 0.6299\nvbe3_hi_v = 0.02\n",
                  os.path.join(CASES, "line_reg_tt.dat"))
    with pytest.raises(BenchError):
        dcsearch.mode_line_reg("/r", "h.spice", "n.spice", str(tmp_path))     # core stopped
    fake_line_run(monkeypatch, "sar_code = 31\nvbe3_lo_v = 0.6299\nvbe3_hi_v = 0.6301\n",
                  os.path.join(CASES, "line_reg_garbled.dat"))
    with pytest.raises(BenchError):
        dcsearch.mode_line_reg("/r", "h.spice", "n.spice", str(tmp_path))     # garbled sweep
