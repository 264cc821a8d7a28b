"""Known answers for the noise bench's read-out and band integration (benches/dcsearch.py noise)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcsearch  # noqa: E402
from dcsearch import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FREQ = np.logspace(-2, 6, 161)


def write_density(path, freq, density):
    rows = "".join(f" {f:.10e}  {d:.10e}\n" for f, d in zip(freq, density))
    path.write_text(" frequency         onoise_spectrum\n" + rows)
    return str(path)


def test_flat_density_integrates_to_density_times_root_bandwidth():
    density = np.full_like(FREQ, 20e-9)
    assert dcsearch.band_rms(FREQ, density, 10, 1e5) == pytest.approx(20e-9 * math.sqrt(99990), rel=1e-9)
    assert dcsearch.band_rms(FREQ, density, 0.1, 10) == pytest.approx(20e-9 * math.sqrt(9.9), rel=1e-9)
    # band edges between the points
    assert dcsearch.band_rms(FREQ, density, 0.13, 7.7) == pytest.approx(20e-9 * math.sqrt(7.57), rel=1e-9)


def test_flicker_density_integrates_to_its_log_formula():
    k = 1e-12                                        # power density k / f, in V^2
    density = np.sqrt(k / FREQ)
    assert dcsearch.band_rms(FREQ, density, 0.1, 10) == pytest.approx(math.sqrt(k * math.log(100)), rel=1e-9)
    assert dcsearch.band_rms(FREQ, density, 0.13, 7.7) == pytest.approx(math.sqrt(k * math.log(7.7 / 0.13)), rel=1e-9)
    assert dcsearch.spot_density(FREQ, density, 10) == pytest.approx(math.sqrt(k / 10), rel=1e-9)


def test_corner_of_flicker_and_floor_within_half_a_percent():
    k, floor = 1e-12, 30e-9
    density = np.sqrt(k / FREQ + floor ** 2)
    exact = math.sqrt(k * math.log(1e5 / 10) + floor ** 2 * (1e5 - 10))
    assert dcsearch.band_rms(FREQ, density, 10, 1e5) == pytest.approx(exact, rel=5e-3)


def test_band_must_lie_inside_the_analysis():
    density = np.full_like(FREQ, 1e-8)
    with pytest.raises(BenchError):
        dcsearch.band_rms(FREQ, density, 1e-3, 10)
    with pytest.raises(BenchError):
        dcsearch.band_rms(FREQ, density, 10, 1e7)
    with pytest.raises(BenchError):
        dcsearch.band_rms(FREQ, density, 10, 10)


def test_read_density_round_trip(tmp_path):
    density = np.sqrt(1e-12 / FREQ)
    freq, read = dcsearch.read_density(write_density(tmp_path / "d.dat", FREQ, density))
    assert len(freq) == 161 and freq[0] == pytest.approx(0.01) and freq[-1] == pytest.approx(1e6)
    assert read[0] == pytest.approx(1e-5, rel=1e-9)


def test_read_density_refuses_broken_curves(tmp_path):
    with pytest.raises(BenchError):
        dcsearch.read_density(os.path.join(CASES, "noise_density_garbled.dat"))
    with pytest.raises(BenchError):
        dcsearch.read_density(os.path.join(CASES, "noise_density_silent.dat"))
    with pytest.raises(BenchError):
        dcsearch.read_density(str(tmp_path / "missing.dat"))
    with pytest.raises(BenchError):
        dcsearch.read_density(write_density(tmp_path / "down.dat", FREQ[::-1], np.full(161, 1e-8)))
    path = tmp_path / "bare.dat"
    path.write_text("".join(f"{f} 1e-8\n" for f in FREQ))
    with pytest.raises(BenchError):
        dcsearch.read_density(str(path))                            # no header line
    path.write_text(" frequency onoise_spectrum\n 0.01 1e-8\n 0.1 1e-8\n")
    with pytest.raises(BenchError):
        dcsearch.read_density(str(path))                            # too short


def case_parts():
    with open(os.path.join(CASES, "noise_parts.txt")) as f:
        return f.read()


def test_noise_parts_sum_the_generators_and_skip_device_totals():
    parts = dcsearch.noise_parts(case_parts())
    assert parts["rppd"] == pytest.approx(5e-6, rel=1e-9)
    assert parts["npn"] == pytest.approx(12e-6, rel=1e-9)
    assert parts["mos"] == pytest.approx(100e-6, rel=1e-9)
    assert parts["other"] == pytest.approx(1e-8, rel=1e-9)
    assert parts["total"] == pytest.approx(100.84146e-6, rel=1e-6) and parts["bad"] == []
    dcsearch.check_noise_parts(parts)


def test_negative_or_undefined_generators_fail():
    for value in ("-nan", "-2.0000000000e-06"):
        text = case_parts().replace("nsg13_hv_pmos_idid = 8.0000000000e-05",
                                    f"nsg13_hv_pmos_idid = {value}")
        parts = dcsearch.noise_parts(text)
        assert parts["bad"] == ["n.xa.xfol.xmt1.nsg13_hv_pmos_idid"]
        with pytest.raises(BenchError):
            dcsearch.check_noise_parts(parts)


def test_silent_resistors_or_npn_fail():
    silent_rppd = (case_parts().replace("noise = 3.0000000000e-06", "noise = 0.0")
                   .replace("noise = 4.0000000000e-06", "noise = 0.0"))
    with pytest.raises(BenchError, match="rppd"):
        dcsearch.check_noise_parts(dcsearch.noise_parts(silent_rppd))
    silent_npn = (case_parts().replace("qnpn13g2_ib = 7.2000000000e-06", "qnpn13g2_ib = 0.0")
                  .replace("qnpn13g2_ic = 9.6000000000e-06", "qnpn13g2_ic = 0.0"))
    with pytest.raises(BenchError, match="npn"):
        dcsearch.check_noise_parts(dcsearch.noise_parts(silent_npn))


def test_a_summary_that_does_not_add_up_or_is_missing_fails(tmp_path):
    text = case_parts().replace("onoise_total = 1.0084146022e-04", "onoise_total = 2.0168292e-04")
    with pytest.raises(BenchError):
        dcsearch.check_noise_parts(dcsearch.noise_parts(text))
    with pytest.raises(BenchError):
        dcsearch.noise_parts("inoise_total = 1e-3\n")
    with pytest.raises(BenchError):
        dcsearch.noise_parts(case_parts().replace("qnpn13g2_ic = 9.6000000000e-06", "qnpn13g2_ic = 9.6.0"))
    with pytest.raises(BenchError):
        dcsearch.read_noise_parts(str(tmp_path / "none.txt"))


def write_run(work, density, total):
    write_density(work / dcsearch.DENSITY_FILE, FREQ, density)
    parts = case_parts().replace("onoise_total = 1.0084146022e-04", f"onoise_total = {total:.10e}")
    rppd = math.sqrt(total ** 2 - 12e-6 ** 2 - 100e-6 ** 2 - 1e-8 ** 2)
    parts = (parts.replace("noise = 3.0000000000e-06", f"noise = {rppd:.10e}")
             .replace("noise = 4.0000000000e-06", "noise = 0.0"))
    (work / dcsearch.PARTS_FILE).write_text(parts)


def test_noise_figures_in_their_units(tmp_path):
    density = np.full_like(FREQ, 200e-9)
    write_run(tmp_path, density, 200e-9 * math.sqrt(1e6 - 0.01))
    f = dict(dcsearch.noise_figures(str(tmp_path)))
    assert f["noise_10hz_nv"] == pytest.approx(200) and f["noise_100khz_nv"] == pytest.approx(200)
    assert f["noise_0p1_10hz_uv"] == pytest.approx(0.2 * math.sqrt(9.9), rel=1e-6)
    assert f["noise_10hz_100khz_uv"] == pytest.approx(0.2 * math.sqrt(99990), rel=1e-6)
    assert f["noise_total_uv"] == pytest.approx(200.0, rel=1e-6)
    assert f["noise_npn_uv"] == pytest.approx(12) and f["noise_mos_uv"] == pytest.approx(100)


def test_density_and_summary_must_agree(tmp_path):
    density = np.full_like(FREQ, 200e-9)
    write_run(tmp_path, density, 2 * 200e-9 * math.sqrt(1e6 - 0.01))
    with pytest.raises(BenchError):
        dcsearch.noise_figures(str(tmp_path))


def test_noise_mode_deck_and_figures(monkeypatch, tmp_path):
    decks = []

    def run(deck, work, name):
        decks.append(deck)
        write_run(tmp_path, np.full_like(FREQ, 200e-9), 200e-9 * math.sqrt(1e6 - 0.01))
        return "sar_code = 31\nvbe3_v = 0.63\nvref = 1.0012\n"
    monkeypatch.setattr(dcsearch, "run_ngspice", run)
    f = dict(dcsearch.mode_noise("/r", "h.spice", "n.spice", str(tmp_path)))
    assert f["code"] == 31 and f["vref"] == pytest.approx(1.0012)
    assert f["noise_1khz_nv"] == pytest.approx(200)
    deck = decks[0]
    assert ".option sparse" in deck and "alterparam cal = 0" in deck
    assert "noise v(VREF) Vvdd dec 20 0.01 1e+06 1" in deck
    assert "wrdata noise_density.dat onoise_spectrum" in deck
    assert deck.index("print all > noise_parts.txt") < deck.index("setplot previous")


def test_noise_mode_refuses_a_stopped_core(monkeypatch, tmp_path):
    monkeypatch.setattr(dcsearch, "run_ngspice",
                        lambda deck, work, name: "sar_code = 31\nvbe3_v = 0.01\nvref = 0.0\n")
    with pytest.raises(BenchError):
        dcsearch.mode_noise("/r", "h.spice", "n.spice", str(tmp_path))


def test_psrr_writes_its_sweep(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(dcsearch, "run_ngspice", lambda deck, work, name: (
        decks.append(deck), "sar_code = 32\nvbe3_v = 0.63\nvref = 1.0\npsrr_db = 54.3\n")[-1])
    f = dict(dcsearch.mode_psrr("/r", "h.spice", "n.spice", str(tmp_path)))
    assert f["psrr_db"] == pytest.approx(54.3)
    assert "wrdata psrr_ac.dat psrr_curve" in decks[0] and ".option sparse" not in decks[0]
    # the operating point is the AC analysis' own, kept as the plot before the AC plot
    after_search = decks[0][decks[0].index("\nreset\n"):]
    assert ".option keepopinfo" in decks[0] and "\nop\n" not in after_search
    assert after_search.index("wrdata psrr_ac.dat") < after_search.index("setplot previous") < \
        after_search.index('echo "vref = $&v(VREF)"')
