"""Known answers for the flow script's report readers (flow/flow.py)."""
import os

import pytest

import flow
from flow import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KIT_LIB = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/"
DRC_ERRORS = '"detailedroute__route__drc_errors": '
ANTENNA_NETS = '"detailedroute__antenna__violating__nets": '


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_corner_liberty_known_answer():
    assert flow.corner_liberty(case("flow_liberty.log")) == {
        "slow": [KIT_LIB + "sg13g2_stdcell_slow_1p08V_125C.lib"],
        "fast": [KIT_LIB + "sg13g2_stdcell_fast_1p32V_m40C.lib"],
    }


def test_corner_liberty_keeps_every_file():
    text = case("flow_liberty.log").replace("_125C.lib", "_125C.lib /macros/slow.lib")
    assert flow.corner_liberty(text)["slow"] == [KIT_LIB + "sg13g2_stdcell_slow_1p08V_125C.lib",
                                                 "/macros/slow.lib"]


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("FAST_LIB_FILES: /opt", "FAST_LIB_FILE: /opt"),
    lambda t: t.replace(KIT_LIB + "sg13g2_stdcell_slow_1p08V_125C.lib", ""),
    lambda t: t + "SLOW_LIB_FILES: /other/slow.lib\n",
])
def test_garbled_liberty_list_fails(garble):
    with pytest.raises(FlowError):
        flow.corner_liberty(garble(case("flow_liberty.log")))


def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("flow_sta_slow.log")) == (499.0317, 0.2672)
    assert flow.corner_slacks(case("flow_sta_fast.log")) == (499.5941, 0.1128)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_fast.log").replace("worst slack min 0.1128", "worst slack min -0.1128")
    assert flow.corner_slacks(text) == (499.5941, -0.1128)


def test_worst_over_recorded_corners():
    per_corner = {"slow": flow.corner_slacks(case("flow_sta_slow.log")),
                  "fast": flow.corner_slacks(case("flow_sta_fast.log"))}
    assert flow.worst_slacks(per_corner) == ((499.0317, "slow"), (0.1128, "fast"))


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.0, 0.5), (3.0, 0.2), (1.0, "slow"), (0.2, "fast")),
    ((3.0, 0.2), (1.0, 0.5), (1.0, "fast"), (0.2, "slow")),
    ((-2.0, 0.3), (4.0, -0.1), (-2.0, "slow"), (-0.1, "fast")),
])
def test_worst_in_both_orders(slow, fast, setup, hold):
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (setup, hold)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (setup, hold)


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks({"slow": (1.0, 0.5)})


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("worst slack min 0.1128\n", ""),
    lambda t: t.replace("worst slack max 499.5941", "worst slack max nan"),
    lambda t: t.replace("worst slack max 499.5941", "worst slack max INF"),
    lambda t: t + "worst slack max 12.0\n",
    lambda t: t.replace("Found 0 unannotated", "Found 3 unannotated"),
    lambda t: t.replace("Found 0 partially unannotated drivers.\n", ""),
    lambda t: t[: len(t) // 2],
])
def test_garbled_timing_log_fails(garble):
    with pytest.raises(FlowError):
        flow.corner_slacks(garble(case("flow_sta_fast.log")))


def test_route_violations_known_answer():
    assert flow.route_violations(case("flow_route_clean.json"),
                                 case("flow_route_drc_clean.rpt")) == (0, 0)
    assert flow.route_violations(case("flow_route_iter1.json"),
                                 case("flow_route_drc_iter1.rpt")) == (40, 0)


def test_antenna_nets_are_counted():
    metrics = case("flow_route_clean.json").replace(ANTENNA_NETS + "0", ANTENNA_NETS + "2")
    assert flow.route_violations(metrics, case("flow_route_drc_clean.rpt")) == (0, 2)


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_clean.json", "flow_route_drc_iter1.rpt"),
    ("flow_route_iter1.json", "flow_route_drc_clean.rpt"),
])
def test_metrics_and_report_that_disagree_fail(metrics, report):
    with pytest.raises(FlowError):
        flow.route_violations(case(metrics), case(report))


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t[: len(t) // 2],
    lambda t: t.replace(DRC_ERRORS + "0", DRC_ERRORS + "-1"),
    lambda t: t.replace(DRC_ERRORS + "0", DRC_ERRORS + '"0"'),
    lambda t: t.replace(DRC_ERRORS + "0,\n", ""),
    lambda t: t.replace(ANTENNA_NETS + "0,\n", ""),
    lambda t: "[0]",
])
def test_garbled_route_metrics_fail(garble):
    with pytest.raises(FlowError):
        flow.route_violations(garble(case("flow_route_clean.json")),
                              case("flow_route_drc_clean.rpt"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))


def test_without_the_stock_flow_the_script_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    assert flow.main([str(tmp_path / "run")]) != 0


def test_a_flow_that_leaves_no_results_fails(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (tmp_path / "corner.lib").write_text("library (corner) { }\n")
    (flow_home / "Makefile").write_text(
        f"print-%:\n\t@echo '$*: {tmp_path / 'corner.lib'}'\n\nfinish:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert flow.main([str(tmp_path / "run")]) != 0
    printed = capsys.readouterr()
    assert "NETLIST" in printed.err and "is missing" in printed.err
    assert "slack" not in printed.out


def test_without_a_run_folder_the_script_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main([])
    assert stop.value.code != 0


def test_unannotated_dangling_outputs_pass():
    text = case("flow_sta_fast.log").replace(
        "Found 0 unannotated drivers.\n",
        "Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\n")
    text += "dangling output clkload0/Y\ndangling output clkload1/Y\n"
    assert flow.corner_slacks(text) == (499.5941, 0.1128)


def test_unannotated_driver_on_a_net_fails():
    text = case("flow_sta_fast.log").replace(
        "Found 0 unannotated drivers.\n",
        "Found 2 unannotated drivers.\n clkload0/Y\n u12/X\n")
    text += "dangling output clkload0/Y\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)
