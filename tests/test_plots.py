"""The datasheet's plot script (doc/plots.py) on a small fake run and the fake model sweeps."""
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

SWEEPS = os.path.join(ROOT, "tests", "cases", "model_sweeps")
EXTRACTED = "* The cells of bench X\n* vref_core, extracted by the project\n"
SCHEMATIC = "* The cells of bench X\n* vref_core\n"


def fake_run(run, cells=EXTRACTED):
    """A run folder in signoff's layout, with a few points in each file."""
    freq = np.logspace(-2, 6, 17)
    for corner in plots.CORNERS:
        for bench in ("tc", "psrr", "noise"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(cells)
        temps = np.arange(-40, 126, 15)
        np.savetxt(run / "spec" / "tc" / corner / "tc_check.dat",
                   np.column_stack([temps, 1.0 + 1e-6 * (temps - 27) ** 2]))
        (run / "spec" / "psrr" / corner / "psrr_ac.dat").write_text(
            " frequency psrr_curve\n" + "".join(f" {f:.6e} {55 - 5 * np.log10(f):.6e}\n"
                                               for f in freq[8:]))
        (run / "spec" / "noise" / corner / "noise_density.dat").write_text(
            " frequency onoise_spectrum\n" + "".join(f" {f:.6e} {1e-7 / np.sqrt(f) + 1e-7:.6e}\n"
                                                    for f in freq))
    folder = run / "spec" / "startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text("* startup\n.temp 27\n")
    t = np.linspace(0, 200e-6, 11)
    rows = [f"{x:.6e} {min(3.3, x / 10e-6 * 3.3):.4f} 1.2 1.0 {1.2 * (x > 80e-6)} {3.3 * (x < 70e-6)}\n"
            for x in t]
    (folder / "startup.dat").write_text("time vdd vddd vref ready cal\n" + "".join(rows))
    for k in (1, 2):
        sample = run / "spec" / "startup" / f"tt_sample_{k}"
        sample.mkdir()
        (sample / "cells.spice").write_text(cells)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\noffset_cal,tt sample 1,0.326,mV,schematic\n"
        "offset_cal,tt sample 2,0.049,mV,schematic\npsrr_1k,tt,54.3,dB,schematic\n")
    return run


def test_every_plot_from_a_run_and_the_sweeps(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    out = tmp_path / "img"
    assert plots.main([str(run), "--sweeps", SWEEPS, "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    for name in plots.PLOTS:
        png = out / f"{name}.png"
        assert png.stat().st_size > 5000
        assert png.read_bytes()[16:24] == (640).to_bytes(4, "big") + (400).to_bytes(4, "big")
    assert "tc_check.dat (extracted core)" in printed and "trim_transfer_tt.csv (model)" in printed
    assert "values.csv (extracted core)" in printed


def test_titles_name_model_schematic_or_extracted(tmp_path):
    read = []
    data = plots.load_noise(str(fake_run(tmp_path / "a", SCHEMATIC)), SWEEPS, read)
    assert data["kind"] == "schematic"
    data = plots.load_noise(str(fake_run(tmp_path / "b")), SWEEPS, read)
    assert data["kind"] == "extracted core"
    offsets = plots.load_offset(str(tmp_path / "b"), SWEEPS, read)
    assert sorted(offsets["samples"]["tt"]) == [0.049, 0.326]


def test_a_missing_input_names_its_file_and_writes_nothing(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    os.remove(run / "spec" / "psrr" / "slow_cold" / "psrr_ac.dat")
    out = tmp_path / "img"
    assert plots.main([str(run), "--sweeps", SWEEPS, "--out", str(out)]) == 1
    assert "psrr/slow_cold/psrr_ac.dat" in capsys.readouterr().err
    assert not out.exists()
    sweeps = tmp_path / "sweeps"
    shutil.copytree(SWEEPS, sweeps)
    os.remove(sweeps / "vref_temp_fast_hot.csv")
    assert plots.main([str(fake_run(tmp_path / "run2")), "--sweeps", str(sweeps), "--out", str(out),
                       "--only", "vref_temp"]) == 1
    assert "vref_temp_fast_hot.csv" in capsys.readouterr().err


def test_a_subset_needs_only_its_inputs(tmp_path):
    run = fake_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "tc")
    out = tmp_path / "img"
    assert plots.main([str(run), "--sweeps", SWEEPS, "--out", str(out), "--only", "psrr,noise"]) == 0
    assert sorted(os.listdir(out)) == ["noise.png", "psrr.png"]
    assert plots.main([str(run), "--only", "psrr,bode"]) == 2


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "trim_transfer_tt.csv"
    path.write_text("code,vref_27\n0,0.96\n")
    with pytest.raises(plots.PlotError, match="vref_m40"):
        plots.read_table(str(path), ["code", "vref_m40", "vref_27", "vref_125"])
    path.write_text("temp,vref\n-40,1.0\n27,x\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(str(path), ["temp", "vref"])
    path.write_text("time psrr_curve\n1 2\n3 4\n")
    with pytest.raises(plots.PlotError, match="frequency"):
        plots.read_columns(str(path), ["frequency", "psrr_curve"])
    run = fake_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text("row,where,value\noffset_cal,tt sample 1,nan?\n")
    with pytest.raises(plots.PlotError):
        plots.load_offset(str(run), SWEEPS, [])
    (run / "spec" / "values.csv").write_text("row,where,value\npsrr_1k,tt,54\n")
    with pytest.raises(plots.PlotError, match="no offset_cal"):
        plots.load_offset(str(run), SWEEPS, [])
    os.remove(run / "spec" / "noise" / "tt" / "cells.spice")
    with pytest.raises(plots.PlotError, match="cells.spice"):
        plots.load_noise(str(run), SWEEPS, [])
