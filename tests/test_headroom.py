"""Known answers for the headroom bench's arithmetic and device matching (benches/headroom.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom  # noqa: E402
from dcsearch import BenchError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def core(name):
    return headroom.subckt_mos(case(name), "vref_core")


def labelled(text):
    for net, name in (("net_313_8_095", "n1a"), ("net_382_8_095", "n1b"),
                      ("net_451_8_095", "n1c"), ("net_520_8_095", "n1d")):
        text = text.replace(net, name)
    return text


# margin arithmetic

def test_margin_nmos_and_pmos_known_answers():
    assert headroom.margin_mv(False, 0.5, 0.2) == pytest.approx(300.0)
    # slow_cold unit: V_SD 0.465 V against V_DSsat 0.426 V
    assert headroom.margin_mv(True, -0.465, 0.426) == pytest.approx(39.0)


def test_margin_of_a_device_conducting_backwards_is_negative():
    assert headroom.margin_mv(True, 0.465, 0.426) == pytest.approx(-891.0)
    assert headroom.margin_mv(False, -0.5, 0.2) == pytest.approx(-700.0)


def test_drawn_v_ds_from_psp_signs():
    # PSP gives vds positive for both types; sdint = -1 when drain and source swap roles
    assert headroom.drawn_v_ds(True, 0.465, 1) == pytest.approx(-0.465)
    assert headroom.drawn_v_ds(False, 0.5, 1) == pytest.approx(0.5)
    assert headroom.drawn_v_ds(True, 0.465, -1) == pytest.approx(0.465)
    assert headroom.drawn_v_ds(False, 0.5, -1) == pytest.approx(-0.5)


def test_psp_row_known_answer():
    mos = headroom.Mos("xma1", "na1", "vbp", "vdd", "vdd", "sg13_hv_pmos", 4e-6, 20e-6, 1)
    keys = {"vds": "a", "vdss": "b", "vgs": "c", "sdint": "d"}
    row = headroom.psp_row("ptat_trim", "MA1", mos, {"a": 0.465, "b": 0.426, "c": 1.449,
                                                     "d": 1.0}, keys)
    assert row.v_ds == pytest.approx(-0.465) and row.v_gs == pytest.approx(-1.449)
    assert headroom.margin_mv(row.pmos, row.v_ds, row.v_dssat) == pytest.approx(39.0)


def test_core_row_takes_its_nets_v_sd_and_the_largest_halfs_v_dssat():
    mos = headroom.by_name(core("headroom_core_schematic.spice"), "xmp2_1", "case")
    nets = {"n2": "vn2", "vbp": "vvbp", "vdd": "vvdd"}
    values = {"vvdd": 2.7, "vn2": 2.235, "vvbp": 1.251, "h1": 0.426, "h2": 0.424}
    row = headroom.core_row("MP2_1", mos, values, nets, [{"vdss": "h1"}, {"vdss": "h2"}])
    assert row.v_ds == pytest.approx(-0.465) and row.v_gs == pytest.approx(-1.449)
    assert row.v_dssat == 0.426 and row.dssat_from == "own"
    assert headroom.margin_mv(row.pmos, row.v_ds, row.v_dssat) == pytest.approx(39.0)
    row = headroom.core_row("MP2_1", mos, values, nets, [{"vdss": "h2"}, {"vdss": "h1"}])
    assert row.v_dssat == 0.426


def test_core_row_of_an_nmos_pair_takes_the_largest_finger():
    mos = headroom.by_name(core("headroom_core_schematic.spice"), "xmn2", "case")
    nets = {"vbp": "d", "su": "g", "x": "s"}
    values = {"d": 0.9, "g": 1.5, "s": 0.785, "f1": 0.18, "f2": 0.19}
    row = headroom.core_row("MN2", mos, values, nets, [{"vdss": "f1"}, {"vdss": "f2"}])
    assert row.v_ds == pytest.approx(0.115) and row.v_dssat == 0.19
    assert headroom.margin_mv(row.pmos, row.v_ds, row.v_dssat) == pytest.approx(-75.0)


# the worst device

def test_least_picks_the_worst_in_both_orders():
    margins = [120.0, 39.1, 65.7, 39.3]
    assert headroom.least(margins) == (2, 39.1)
    assert headroom.least(margins[::-1]) == (3, 39.1)
    assert headroom.least([31.9, -73.7]) == (2, -73.7)
    assert headroom.least([-73.7, 31.9]) == (1, -73.7)


def test_least_of_nothing_fails():
    with pytest.raises(BenchError):
        headroom.least([])


# the drawn core's devices in the simulated netlist

def test_unlabelled_unit_nets_fail():
    with pytest.raises(BenchError) as e:
        headroom.match_core(core("headroom_core_schematic.spice"),
                            core("headroom_core_extracted.spice"))
    text = str(e.value)
    for name in ("MP1A_1", "MC1A_1", "MP1B_1", "MC1B_1", "MP1C_1", "MC1C_1", "MP1D_1", "MC1D_1"):
        assert name + " on" in text
    for name in ("MP2_1 ", "MC2_1 ", "MP3_1 ", "MC3_1 ", "MPB ", "MNK "):
        assert name not in text


def test_labelled_nets_find_every_device_and_finger():
    simulated = headroom.subckt_mos(labelled(case("headroom_core_extracted.spice")), "vref_core")
    found = headroom.match_core(core("headroom_core_schematic.spice"), simulated)
    assert set(found) == set(headroom.CORE_DEVICES)
    assert [len(found[n]) for n in ("MN1", "MN2", "MNK", "MPB", "MP2_1")] == [16, 4, 1, 1, 2]
    assert sorted(d.name for d in found["MP2_1"]) == ["x16", "x59"]


def test_a_core_device_of_another_size_fails():
    text = labelled(case("headroom_core_extracted.spice")).replace(
        "X16 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u",
        "X16 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=10u")
    with pytest.raises(BenchError, match="MP2_1 on .*not of its size"):
        headroom.match_core(core("headroom_core_schematic.spice"),
                            headroom.subckt_mos(text, "vref_core"))


def test_a_missing_finger_fails():
    text = labelled(case("headroom_core_extracted.spice"))
    text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("X8 "))
    with pytest.raises(BenchError, match="MN1 on"):
        headroom.match_core(core("headroom_core_schematic.spice"),
                            headroom.subckt_mos(text, "vref_core"))


def test_a_missing_schematic_device_fails():
    with pytest.raises(BenchError, match="XMA1"):
        headroom.by_name(core("headroom_core_schematic.spice"), "XMA1", "ptat_trim")


def test_no_subcircuit_fails():
    with pytest.raises(BenchError):
        headroom.subckt_mos(case("headroom_core_schematic.spice"), "ptat_trim")


def test_continuation_lines_are_joined():
    text = ".subckt b VDD\nXM1 d g\n+ s b sg13_hv_nmos w=2u\n+ l=1u ng=2\n.ends\n"
    (mos,) = headroom.subckt_mos(text, "b")
    assert (mos.drain, mos.gate, mos.source, mos.bulk) == ("d", "g", "s", "b")
    assert mos.w == pytest.approx(2e-6) and mos.l == pytest.approx(1e-6) and mos.ng == 2


def test_core_nets_map_through_the_products_netlist():
    with open(os.path.join(ROOT, "spice", "vref_analog.spice")) as f:
        analog = f.read()
    ports = headroom.instance_ports(
        analog, "xcore", headroom.subckt_ports(case("headroom_core_schematic.spice"), "vref_core"))
    blocks = headroom.subckt_ports(analog, "vref_blocks")
    assert headroom.deck_node("vdd", ports, blocks) == "VDD"
    assert headroom.deck_node("vbpc", ports, blocks) == "xa.xblocks.vbpc"
    assert headroom.deck_node("su", ports, blocks) == "xa.xblocks.su"
    assert headroom.deck_node("n2", ports, blocks) == "xa.xblocks.xcore.n2"
    with pytest.raises(BenchError):
        headroom.deck_node("rct", ports, blocks)


# ngspice's printed values

def test_a_missing_or_garbled_value_fails():
    reads = headroom.Reads()
    reads.add("a", "v(n1)")
    reads.add("b", "@n.x[vdss]")
    assert reads.values("hr0 = 1.5\nhr1 = 0.25\n") == {"a": 1.5, "b": 0.25}
    for out in ("hr0 = 1.5\n", "hr0 = 1.5\nhr1 = \n", "hr0 = 1.5\nhr1 = nan\n",
                "hr0 = 1.5\nhr1 = 0.25\nhr1 = 0.25\n"):
        with pytest.raises(BenchError):
            reads.values(out)
