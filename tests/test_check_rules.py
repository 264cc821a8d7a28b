"""Known answers for the project's own LU.b and wide-metal check (layout/check_rules.py)."""
import os
import re
import subprocess
import sys

import pytest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "layout", "check_rules.py")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
TRANS = (26, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# a contacted substrate tie on (0, 0)-(1, 1)
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)),
       (CONT, (0.42, 0.42, 0.58, 0.58)), (METAL1, (0.3, 0.3, 0.7, 0.7))]


def gds(tmp_path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = str(tmp_path / "case.gds")
    layout.write(path)
    return path


def run(path, top="top"):
    done = subprocess.run([sys.executable, SCRIPT, path, top], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures


def measure(tmp_path, shapes):
    code, figures = run(gds(tmp_path, TIE + shapes))
    assert code == 0
    return figures


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# LU.b: an N+ sliver whose far edge lies 19.9 or 20.1 um from the tie's edge
def test_lu_b_just_inside(tmp_path):
    figures = measure(tmp_path, nplus(20.4, 0, 20.9, 1))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)


def test_lu_b_just_outside(tmp_path):
    figures = measure(tmp_path, nplus(20.6, 0, 21.1, 1))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(20.1, abs=0.005)


def test_lu_b_measures_straight_line_distance(tmp_path):
    # corner 14 um right and 14 um above the tie's corner: 19.80 um away, 28 um in x plus y
    assert measure(tmp_path, nplus(14.5, 14.5, 15, 15))["lu_b_violations"] == 0
    figures = measure(tmp_path, nplus(14.8, 14.8, 15.3, 15.3))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(14.3 * 2 ** 0.5, abs=0.005)


def test_lu_b_worst_is_the_farthest_in_both_orders(tmp_path):
    near_right, far_left = nplus(12.5, 0, 13, 1), nplus(-18, 0, -17.5, 1)
    assert measure(tmp_path, near_right + far_left)["lu_b_worst_um"] == pytest.approx(18, abs=0.005)
    far_right, near_left = nplus(18.5, 0, 19, 1), nplus(-12, 0, -11.5, 1)
    assert measure(tmp_path, far_right + near_left)["lu_b_worst_um"] == pytest.approx(18, abs=0.005)


def ring(half_outer):
    """A contacted tie ring of 1 um about (100, 100): four Activ bars, each under its pSD."""
    low, high = 100 - half_outer, 100 + half_outer
    bars = [(low, low, high, low + 1), (low, high - 1, high, high),
            (low, low, low + 1, high), (high - 1, low, high, high)]
    shapes = [(ACTIV, bar) for bar in bars]
    shapes += [(PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)) for left, bottom, right, top in bars]
    return shapes + [(CONT, (low + 0.42, low + 0.42, low + 0.58, low + 0.58))]


def test_lu_b_inside_a_tie_ring(tmp_path):
    # an N+ square of 1 um in the middle: its centre lies 18 or 23 um from the inner edges
    centre = nplus(99.5, 99.5, 100.5, 100.5)
    inside = measure(tmp_path, ring(19) + centre)
    assert inside["lu_b_violations"] == 0
    assert inside["lu_b_worst_um"] == pytest.approx(18, abs=0.005)
    outside = measure(tmp_path, ring(24) + centre)
    assert outside["lu_b_violations"] == 1
    assert outside["lu_b_worst_um"] == pytest.approx(23, abs=0.005)


def test_lu_b_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (METAL1, (30, 30, 31, 31))]
    code, figures = run(gds(tmp_path, shapes + [(CONT, (30.4, 30.4, 30.56, 30.56))] +
                            nplus(5, 0, 6, 1)))
    assert code == 0
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_violations"] == 1


def test_lu_b_resistor_head_is_no_tie(tmp_path):
    # rppd: pSD and contacts on poly, no Activ, 5 um from the N+ area; the real tie is 30 um off
    resistor = [(GATPOLY, (-10, 40, -8, 50)), (PSD, (-10.2, 39.8, -7.8, 50.2)),
                (CONT, (-9.1, 40.2, -8.9, 40.4))]
    figures = measure(tmp_path, resistor + nplus(-10, 33, -8, 35))
    assert figures["lu_b_violations"] == 1


def test_lu_b_ignores_nwell_and_npn(tmp_path):
    inside_well = nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    inside_npn = nplus(0, 40, 1, 41) + [(TRANS, (-1, 39, 2, 42))]
    figures = measure(tmp_path, inside_well + inside_npn)
    assert figures["lu_b_nplus_areas"] == 0
    assert figures["lu_b_violations"] == 0


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (NWELL, (-1, -1, 2, 2)),
              (CONT, (0.42, 0.42, 0.58, 0.58)), (METAL1, (0.3, 0.3, 0.7, 0.7))]
    code, figures = run(gds(tmp_path, shapes + nplus(5, 0, 6, 1)))
    assert code == 0
    assert figures["lu_b_violations"] == 1


def kit_cells(tmp_path, places):
    """The kit's own cells from sg13g2_pr.gds, placed at (x, y) um in a new top cell."""
    kit = db.Layout()
    kit.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell("top")
    for name, x, y in places:
        cell = layout.create_cell(name)
        cell.copy_tree(kit.cell(name))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    path = str(tmp_path / "kit.gds")
    layout.write(path)
    return path


def test_lu_b_with_the_kits_cells(tmp_path):
    # nmosHV's Activ starts at x = 0 and ends at 1.13 um; ptap1 starts at its origin
    code, figures = run(kit_cells(tmp_path, [("nmosHV", 0, 0), ("ptap1", 19.9, 0)]))
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)
    code, figures = run(kit_cells(tmp_path, [("nmosHV", 0, 0), ("ptap1", 20.1, 0)]))
    assert figures["lu_b_violations"] == 1


def test_lu_b_npn_and_rppd_cells_are_neither_n_plus_nor_ties(tmp_path):
    # npn13G2's substrate ring carries no contact of its own, and rppd's contacts sit on poly
    places = [("nmosHV", 0, 0), ("npn13G2", 10, 0), ("rppd", 3, 0), ("ptap1", 60, 0)]
    code, figures = run(kit_cells(tmp_path, places))
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_violations"] == 1


# wide metal: a wide strap and a narrow line beside it, away from the tie
def pair(layer, wide_um, space_um, run_um, narrow_um=0.5):
    return [(layer, (0, 50, wide_um, 50 + run_um)),
            (layer, (wide_um + space_um, 50, wide_um + space_um + narrow_um, 50 + run_um))]


WIDE = [("metal1_wide", METAL1, 0.4, 2, 0.22), ("metal2_wide", METAL2, 0.5, 2, 0.24),
        ("metal3_wide", METAL3, 0.5, 2, 0.24), ("metal4_wide", METAL4, 0.5, 2, 0.24),
        ("metal5_wide", METAL5, 0.5, 2, 0.24), ("metal1_wide10", METAL1, 10.5, 12, 0.6),
        ("metal2_wide10", METAL2, 10.5, 12, 0.6), ("metal3_wide10", METAL3, 10.5, 12, 0.6),
        ("metal4_wide10", METAL4, 10.5, 12, 0.6), ("metal5_wide10", METAL5, 10.5, 12, 0.6),
        ("topmetal2_wide", TOPMETAL2, 5.5, 55, 5.0)]


@pytest.mark.parametrize("name, layer, wide, run_um, space", WIDE)
def test_wide_space_just_inside(tmp_path, name, layer, wide, run_um, space):
    figures = measure(tmp_path, pair(layer, wide, space, run_um, narrow_um=min(wide, 2.5)))
    assert figures[f"{name}_violations"] == 0
    assert figures[f"{name}_worst_um"] == pytest.approx(space, abs=1e-4)
    assert figures["metal_wide_violations"] == 0


@pytest.mark.parametrize("name, layer, wide, run_um, space", WIDE)
def test_wide_space_just_outside(tmp_path, name, layer, wide, run_um, space):
    narrower = space - 0.01 if space < 1 else space - 0.1
    figures = measure(tmp_path, pair(layer, wide, narrower, run_um, narrow_um=min(wide, 2.5)))
    assert figures[f"{name}_violations"] == 1
    assert figures[f"{name}_worst_um"] == pytest.approx(narrower, abs=1e-4)
    assert figures["metal_wide_violations"] >= 1


@pytest.mark.parametrize("layer, name, limit", [(METAL1, "metal1_wide", 0.3),
                                               (METAL2, "metal2_wide", 0.39),
                                               (TOPMETAL2, "topmetal2_wide", 5.0)])
def test_wide_means_wider_than_the_limit(tmp_path, layer, name, limit):
    space = 0.2 if limit < 1 else 4.0
    run_um = 2 if limit < 1 else 55
    narrow = min(limit, 2.0)
    assert measure(tmp_path, pair(layer, limit, space, run_um, narrow))[f"{name}_violations"] == 0
    assert measure(tmp_path, pair(layer, limit + 0.01, space, run_um, narrow))[f"{name}_violations"] == 1


@pytest.mark.parametrize("layer, name, wide, limit, space", [(METAL1, "metal1_wide", 0.4, 1.0, 0.2),
                                                             (METAL4, "metal4_wide10", 10.5, 10.0, 0.5),
                                                             (TOPMETAL2, "topmetal2_wide", 5.5, 50.0, 4.0)])
def test_run_must_pass_the_limit(tmp_path, layer, name, wide, limit, space):
    assert measure(tmp_path, pair(layer, wide, space, limit))[f"{name}_violations"] == 0
    assert measure(tmp_path, pair(layer, wide, space, limit + 0.1))[f"{name}_violations"] == 1


def test_two_wide_straps_are_one_violation(tmp_path):
    figures = measure(tmp_path, pair(METAL2, 0.5, 0.23, 2, narrow_um=0.5))
    assert figures["metal2_wide_violations"] == 1


def test_wide_worst_is_the_least_in_both_orders(tmp_path):
    strap = [(METAL3, (0, 50, 1, 52))]
    near_left, far_right = [(METAL3, (-0.45, 50, -0.25, 52))], [(METAL3, (1.3, 50, 1.5, 52))]
    assert measure(tmp_path, strap + near_left + far_right)["metal3_wide_worst_um"] == \
        pytest.approx(0.25, abs=1e-4)
    far_left, near_right = [(METAL3, (-0.5, 50, -0.3, 52))], [(METAL3, (1.25, 50, 1.45, 52))]
    assert measure(tmp_path, strap + far_left + near_right)["metal3_wide_worst_um"] == \
        pytest.approx(0.25, abs=1e-4)


def test_narrow_lines_alone_pass(tmp_path):
    figures = measure(tmp_path, pair(METAL1, 0.16, 0.18, 5, narrow_um=0.16))
    assert figures["metal1_wide_violations"] == 0
    assert "metal1_wide_worst_um" not in figures


# inputs that must fail
def test_missing_gds_fails(tmp_path):
    code, figures = run(str(tmp_path / "absent.gds"))
    assert code != 0 and figures == {}


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    code, figures = run(str(path))
    assert code != 0 and figures == {}


def test_truncated_gds_fails(tmp_path):
    whole = open(gds(tmp_path, TIE), "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert run(str(path))[0] != 0


def test_missing_top_cell_fails(tmp_path):
    code, figures = run(gds(tmp_path, TIE), top="vref_core")
    assert code != 0 and figures == {}


def test_missing_layers_fail(tmp_path):
    code, figures = run(gds(tmp_path, [(METAL1, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1))]))
    assert code != 0 and figures == {}


def test_no_arguments_fails():
    assert subprocess.run([sys.executable, SCRIPT], capture_output=True).returncode != 0
