import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import selft0  # noqa: E402

CASE = ROOT / "tests" / "cases" / "selft0_extracted.spice"
SCRIPT = ROOT / "layout" / "selft0.py"


def test_every_npn_gets_selft0():
    text, count = selft0.add_selft0(CASE.read_text())
    assert count == 3
    assert selft0.missing_selft0(text) == []
    npn = [line for line in text.splitlines() if "npn13g2" in line.lower()]
    assert len(npn) == 3
    assert all(line.count("selft=") == 1 and line.endswith("selft=0") for line in npn)
    assert "X82 VBE3 VBE3 VSS VSS npn13g2 nx=1 selft=0" in npn


def test_other_lines_unchanged():
    source = CASE.read_text().splitlines()
    text, _ = selft0.add_selft0(CASE.read_text())
    kept = [line for line in source if "npn13g2" not in line.lower() and not line.startswith("+")]
    written = [line for line in text.splitlines() if "npn13g2" not in line.lower()]
    assert written == kept


def test_check_finds_npn_without_selft0():
    text = CASE.read_text()
    assert selft0.missing_selft0(text) == ["X79", "X80", "X81", "X82"]
    one_left = selft0.add_selft0(text)[0].replace("X80 e1 e1 VSS VSS npn13g2 nx=1 selft=0",
                                                  "X80 e1 e1 VSS VSS npn13g2 nx=1")
    assert selft0.missing_selft0(one_left) == ["X80"]


def test_dummy_units_are_left_out():
    text, _ = selft0.add_selft0(CASE.read_text())
    assert "X79" not in text
    assert "X80 e1 e1 VSS VSS npn13g2 nx=1 selft=0" in text
    only_dummy = ".subckt vref_core VSS\nX1 VSS VSS VSS VSS npn13g2 nx=1\n.ends\n"
    with pytest.raises(ValueError):
        selft0.add_selft0(only_dummy)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        selft0.add_selft0("X1 a b c d npn13g2 nx=1\n")
    with pytest.raises(ValueError):
        selft0.add_selft0(".subckt vref_core A B\nX0 A B VSS rppd l=38.3u w=2u\n.ends\n")


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_output(tmp_path):
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert selft0.missing_selft0(out.read_text()) == []
