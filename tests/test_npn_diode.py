import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import npn_diode  # noqa: E402

CASE = ROOT / "tests" / "cases" / "npn_blocks.spice"
SCRIPT = ROOT / "benches" / "npn_diode.py"


def test_known_count():
    result = npn_diode.count(CASE.read_text(), ["mon", "pairs"])
    assert result["mon"] == (5, ["XQA1", "XQB1"])
    assert result["pairs"] == (3, ["xo.X1", "X9"])


def test_collector_against_base_not_emitter():
    text = ".subckt b VSS\nX1 c e e VSS npn13g2\nX2 e e c VSS npn13g2\n.ends\n"
    assert npn_diode.count(text, ["b"])["b"] == (2, ["X1"])


def test_joined_at_parent_counts_as_diode():
    found = npn_diode.npn_instances(npn_diode.read_subcircuits(CASE.read_text()), "pairs")
    assert ("xd.X1", "in", "in") in found
    assert ("xo.X1", "xo.c", "in") not in found
    assert ("xo.X1", "out", "in") in found


def run_script(tmp_path, text, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(SCRIPT), *cells], capture_output=True, text=True, env=env)


def test_script_prints_figures(tmp_path):
    run = run_script(tmp_path, CASE.read_text(), ["mon", "pairs"])
    assert run.returncode == 0
    assert "npn_count = 8" in run.stdout.splitlines()
    assert "npn_not_diode = 4" in run.stdout.splitlines()


@pytest.mark.parametrize("text, cells", [
    (".subckt mon VSS\nX1 a a VSS npn13g2\n", ["mon"]),
    (".subckt mon VSS\nX1 a a npn13g2\n.ends\n", ["mon"]),
    (".subckt mon VSS\nX1 a a VSS VSS rppd\n.ends\n", ["mon"]),
    (".subckt mon VSS\nX1 a a VSS VSS npn13g2\n.ends\n", ["mon", "absent"]),
    (".subckt mon VSS\nxu a unit\n.ends\n.subckt unit C B\nX1 C B VSS VSS npn13g2\n.ends\n", ["mon"]),
    ("+ a b\n.subckt mon VSS\nX1 a a VSS VSS npn13g2\n.ends\n", ["mon"]),
])
def test_garbled_input_fails(tmp_path, text, cells):
    run = run_script(tmp_path, text, cells)
    assert run.returncode == 1
    assert "npn_not_diode" not in run.stdout


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    run = subprocess.run([sys.executable, str(SCRIPT), "mon"], capture_output=True, text=True, env=env)
    assert run.returncode == 1
    env.pop("SIGNOFF_NETLIST")
    run = subprocess.run([sys.executable, str(SCRIPT), "mon"], capture_output=True, text=True, env=env)
    assert run.returncode == 1
