"""Known answers for the project's matching check (layout/match_check.py) on tiny drawn cells."""
import os
import re
import subprocess
import sys

import pytest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "match_check.py")
CASES = os.path.join(ROOT, "tests", "cases")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
POLYRES = (128, 0)


class Drawing:
    """A one-cell GDS of simplified kit devices, each terminal a labelled metal1 pad."""

    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def pad(self, x, y, net, half=0.15):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - half, y - half, x + half, y + half)
        if net is not None:
            self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def mos(self, x, y, width, length, gate, left, right, pmos=False):
        """Channel length along x, centred on x y; gate contact above the channel."""
        self.box(ACTIV, x - length / 2 - 0.6, y - width / 2, x + length / 2 + 0.6, y + width / 2)
        self.box(GATPOLY, x - length / 2, y - width / 2 - 0.2, x + length / 2, y + width / 2 + 0.7)
        self.pad(x - length / 2 - 0.38, y, left)
        self.pad(x + length / 2 + 0.38, y, right)
        self.pad(x, y + width / 2 + 0.45, gate)
        if pmos:
            self.box(NWELL, x - length / 2 - 1.5, y - width / 2 - 1.5, x + length / 2 + 1.5, y + width / 2 + 1.5)

    def resistor(self, x, y, length, top, bottom):
        """A 2 um wide body along y between two contacted heads."""
        self.box(POLYRES, x - 1, y - length / 2, x + 1, y + length / 2)
        for sign, net in ((1, top), (-1, bottom)):
            end = y + sign * length / 2
            self.box(GATPOLY, x - 1, min(end, end + sign * 0.6), x + 1, max(end, end + sign * 0.6))
            self.pad(x, end + sign * 0.3, net)

    def npn(self, x, y, collector, emitter="VSS"):
        """The kit's npn13G2 outline: collector and base contacts tied by name, emitter window."""
        self.box(TRANS, x - 2.45, y - 2.43, x + 2.45, y + 2.88)
        self.pad(x, y + 1.13, collector)
        self.pad(x, y - 1.14, collector)
        self.box(EMWIND, x - 0.035, y - 0.45, x + 0.035, y + 0.45)
        self.box(METAL1, x - 0.35, y - 0.6, x + 0.35, y + 0.6)
        self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(emitter, db.DTrans(db.DVector(x, y))))

    def write(self, tmp_path):
        path = str(tmp_path / "case.gds")
        self.layout.write(path)
        return path


def run(gds, top, schematic):
    done = subprocess.run([sys.executable, SCRIPT, gds, top, os.path.join(CASES, schematic)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures, done.stderr


def measure(tmp_path, drawing, schematic):
    code, figures, error = run(drawing.write(tmp_path), drawing.top.name, schematic)
    assert code == 0, error
    return figures


def pair(mn2_x=10.0, metal=()):
    """MN1 fingers at x = 0 and 20, MN2 at mn2_x; metal as (layer, unit x, area) over channels."""
    drawing = Drawing("pair")
    drawing.mos(0, 0, 2, 1, "A", "A", "S1")
    drawing.mos(20, 0, 2, 1, "A", "A", "S1")
    drawing.mos(mn2_x, 0, 2, 1, "A", "B", "S2")
    for layer, x, area in metal:
        drawing.box(layer, x - 0.25, -area, x + 0.25, area)
    return drawing


# centroids
def test_pair_common_centroid(tmp_path):
    figures = measure(tmp_path, pair(), "match_pair.spice")
    assert figures["nmos_centroid_um"] == pytest.approx(0, abs=1e-4)
    assert figures["mn1_units"] == 2 and figures["mn2_units"] == 1
    assert figures["mn1_x_um"] == pytest.approx(10, abs=1e-4)


def test_pair_off_centre(tmp_path):
    assert measure(tmp_path, pair(12.0), "match_pair.spice")["nmos_centroid_um"] == pytest.approx(2, abs=1e-4)
    assert measure(tmp_path, pair(7.5), "match_pair.spice")["nmos_centroid_um"] == pytest.approx(2.5, abs=1e-4)


def test_centroid_weighs_units_by_gate_area(tmp_path):
    # MN1 of a 2u finger at x = 0 and a 1u finger at x = 9 has its centroid at x = 3, not 4.5
    drawing = Drawing("pair")
    drawing.mos(0, 0, 2, 1, "A", "A", "S1")
    drawing.mos(9, 0, 1, 1, "A", "A", "S1")
    drawing.mos(3, 0, 1, 1, "A", "B", "S2")
    figures = measure(tmp_path, drawing, "match_weighted.spice")
    assert figures["mn1_x_um"] == pytest.approx(3, abs=1e-4)
    assert figures["nmos_centroid_um"] == pytest.approx(0, abs=1e-4)



def halves(mp2=(10, 20)):
    """MP1A halves at x = 0 and 30, MP3 halves at 5 and 25, MP2 halves at the given x."""
    drawing = Drawing("halves")
    for x, net in ((0, "n1a"), (30, "n1a"), (5, "n3"), (25, "n3"), (mp2[0], "n2"), (mp2[1], "n2")):
        drawing.mos(x, 0, 2, 1, "VBP", net, "VDD", pmos=True)
    return drawing


def test_halves_named_by_their_unit(tmp_path):
    figures = measure(tmp_path, halves(), "match_halves.spice")
    assert (figures["mp1_units"], figures["mp2_units"], figures["mp3_units"]) == (2, 2, 2)
    assert figures["mirror_centroid_um"] == pytest.approx(0, abs=1e-4)
    assert measure(tmp_path, halves((12, 22)), "match_halves.spice")["mirror_centroid_um"] == \
        pytest.approx(2, abs=1e-4)

def array(q1=(0, 30), q2=(10, 20), q3=(15, 0)):
    """Q1 and Q2 units on y = 0 at the given x, Q3 at a point, QS and a dummy on y = -10."""
    drawing = Drawing("array")
    for x in q1:
        drawing.npn(x, 0, "e1")
    for x in q2:
        drawing.npn(x, 0, "e2")
    drawing.npn(*q3, "VBE3")
    drawing.npn(45, -10, "es")
    drawing.npn(-10, -10, "VSS")
    return drawing


def test_array_common_centroid(tmp_path):
    figures = measure(tmp_path, array(), "match_array.spice")
    assert figures["npn_centroid_um"] == pytest.approx(0, abs=1e-4)
    assert (figures["q1_units"], figures["q2_units"], figures["q3_units"]) == (2, 2, 1)


def test_array_swap_of_a_q1_and_a_q2_unit(tmp_path):
    # Q1 at 0 and 20, Q2 at 10 and 30: centroids 10 and 20, Q3 at 15 between them
    figures = measure(tmp_path, array(q1=(0, 20), q2=(10, 30)), "match_array.spice")
    assert figures["npn_centroid_um"] == pytest.approx(10, abs=1e-4)


def test_array_worst_pair_in_both_orders(tmp_path):
    # Q1 at (30, 0), Q2 3 um to one side, Q3 6 um to the other and 10 um up: Q2 to Q3 is the worst
    # pair, sqrt(9^2 + 10^2), and again with both sides swapped
    figures = measure(tmp_path, array(q1=(0, 60), q2=(20, 46), q3=(24, 10)), "match_array.spice")
    assert figures["npn_centroid_um"] == pytest.approx(181 ** 0.5, abs=1e-3)
    figures = measure(tmp_path, array(q1=(0, 60), q2=(14, 40), q3=(36, 10)), "match_array.spice")
    assert figures["npn_centroid_um"] == pytest.approx(181 ** 0.5, abs=1e-3)


def test_array_distance_in_two_dimensions(tmp_path):
    figures = measure(tmp_path, array(q3=(18, 8)), "match_array.spice")
    assert figures["q3_y_um"] - figures["q1_y_um"] == pytest.approx(8, abs=1e-4)
    assert figures["npn_centroid_um"] == pytest.approx(8.5440, abs=1e-3)


def strings(rc_x=3.0, joined=True):
    """R_PTAT at x = 0 and 6 joined below, R_OUT at -3 and 9 joined above, R_CTAT at rc_x."""
    drawing = Drawing("strings")
    drawing.resistor(0, 0, 10, "x", None)
    drawing.resistor(6, 0, 10, "e2", None)
    drawing.resistor(rc_x, 0, 10, "RCT", "VSS")
    drawing.resistor(-3, 0, 10, None, "VREF")
    drawing.resistor(9, 0, 10, None, "VSS")
    if joined:
        for x in (0, 6):
            drawing.box(METAL1, x - 0.15, -7.1, x + 0.15, -5.3)
        drawing.box(METAL1, -0.15, -7.1, 6.15, -6.9)
    for x in (-3, 9):
        drawing.box(METAL1, x - 0.15, 5.3, x + 0.15, 7.1)
    drawing.box(METAL1, -3.15, 6.9, 9.15, 7.1)
    return drawing


def test_strings_through_unlabelled_joints(tmp_path):
    figures = measure(tmp_path, strings(), "match_strings.spice")
    assert (figures["r_ptat_units"], figures["r_ctat_units"], figures["r_out_units"]) == (2, 1, 2)
    assert figures["resistors_centroid_um"] == pytest.approx(0, abs=1e-4)
    assert measure(tmp_path, strings(3.5), "match_strings.spice")["resistors_centroid_um"] == \
        pytest.approx(0.5, abs=1e-4)


def test_open_string_fails(tmp_path):
    drawing = strings(joined=False)
    code, _, error = run(drawing.write(tmp_path), "strings", "match_strings.spice")
    assert code != 0
    assert "R_PTAT" in error


# metal over units
def test_metal_alike_over_every_unit(tmp_path):
    metal = [(METAL2, x, 0.5) for x in (0, 20, 10)]
    figures = measure(tmp_path, pair(metal=metal), "match_pair.spice")
    assert figures["nmos_metal_um2"] == pytest.approx(0, abs=1e-4)
    assert figures["mn1_metal_max_um2"] == pytest.approx(0.5, abs=1e-4)


def test_metal_over_one_unit(tmp_path):
    # 0.5 um2 of metal2 over one MN1 finger and 0.2 um2 of metal1 over MN2, then the other way round
    figures = measure(tmp_path, pair(metal=[(METAL2, 0, 0.5), (METAL1, 10, 0.2)]), "match_pair.spice")
    assert figures["nmos_metal_um2"] == pytest.approx(0.5, abs=1e-4)
    figures = measure(tmp_path, pair(metal=[(METAL1, 0, 0.2), (METAL2, 10, 0.5)]), "match_pair.spice")
    assert figures["nmos_metal_um2"] == pytest.approx(0.5, abs=1e-4)


def test_metal_compared_layer_by_layer(tmp_path):
    # equal totals on different metals still differ
    figures = measure(tmp_path, pair(metal=[(METAL1, 0, 0.3), (METAL2, 20, 0.3), (METAL2, 10, 0.3)]),
                      "match_pair.spice")
    assert figures["nmos_metal_um2"] == pytest.approx(0.3, abs=1e-4)


# inputs that must fail
def test_units_that_labels_do_not_tell_apart(tmp_path):
    drawing = Drawing("array")
    for x in (0, 10, 20, 30, 15, 45):
        drawing.npn(x, 0, None)
    code, _, error = run(drawing.write(tmp_path), "array", "match_array.spice")
    assert code != 0
    assert "label" in error


def test_missing_unit(tmp_path):
    code, _, error = run(array(q2=(10,)).write(tmp_path), "array", "match_array.spice")
    assert code != 0
    assert "Q2" in error


def test_missing_gds(tmp_path):
    code, figures, _ = run(str(tmp_path / "none.gds"), "pair", "match_pair.spice")
    assert code != 0 and not figures


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, figures, _ = run(str(path), "pair", "match_pair.spice")
    assert code != 0 and not figures


def test_truncated_gds(tmp_path):
    path = pair().write(tmp_path)
    with open(path, "rb") as handle:
        head = handle.read(300)
    with open(path, "wb") as handle:
        handle.write(head)
    code, figures, _ = run(path, "pair", "match_pair.spice")
    assert code != 0 and not figures


def test_missing_cell(tmp_path):
    code, figures, _ = run(pair().write(tmp_path), "other", "match_pair.spice")
    assert code != 0 and not figures


def test_missing_schematic(tmp_path):
    code, figures, _ = run(pair().write(tmp_path), "pair", "none.spice")
    assert code != 0 and not figures
