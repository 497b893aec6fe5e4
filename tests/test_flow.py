import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# DETAILED ROUTER
def test_route_drc_after_one_iteration():
    assert flow.route_drc_count(case("flow_route_drc_44.rpt"), case("flow_route_44.log")) == 44


def test_route_drc_clean():
    assert flow.route_drc_count("", case("flow_route_clean.log")) == 0


def test_route_drc_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="logged 0"):
        flow.route_drc_count(case("flow_route_drc_44.rpt"), case("flow_route_clean.log"))


def test_route_drc_report_in_unknown_form():
    garbled = case("flow_route_drc_44.rpt").replace("violation type:", "violation kind:")
    with pytest.raises(flow.FlowError, match="no violation in a known form"):
        flow.route_drc_count(garbled, case("flow_route_44.log"))


def test_route_log_without_count():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_drc_count("", log)


def test_route_log_with_garbled_count():
    head, _, tail = case("flow_route_clean.log").rpartition("Number of violations = 0.")
    log = head + "Number of violations = O." + tail
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_drc_count("", log)


# KLAYOUT DRC
def test_klayout_clean():
    assert flow.klayout_drc_count(case("flow_drc_clean.lyrdb")) == 0


def test_klayout_width_and_spacing():
    assert flow.klayout_drc_count(case("flow_drc_met1.lyrdb")) == 2


def test_klayout_truncated_report():
    text = case("flow_drc_met1.lyrdb")
    with pytest.raises(flow.FlowError, match="not readable XML"):
        flow.klayout_drc_count(text[: len(text) // 2])


def test_klayout_report_without_rules():
    with pytest.raises(flow.FlowError, match="no rules"):
        flow.klayout_drc_count("<report-database><categories/><items/></report-database>")


def test_klayout_other_xml():
    with pytest.raises(flow.FlowError, match="not a report database"):
        flow.klayout_drc_count("<lvs-database/>")


# FINAL CHECKS
def test_final_results_known_answers():
    slacks, counts = flow.final_results(case("flow_final_checks.log"))
    assert counts == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0, "antenna": 0}
    assert slacks[("setup_slack_ns", "slow_cold")] == pytest.approx(8.366970464402973)
    assert slacks[("hold_slack_ns", "fast_cold")] == pytest.approx(0.1384858655837403)
    assert min(value for (kind, _), value in slacks.items() if kind == "hold_slack_ns") == \
        pytest.approx(0.1384858655837403)
    assert len(slacks) == 2 * len(flow.CORNERS)


def test_nominal_rc_checks_fail():
    with pytest.raises(flow.FlowError, match="no parasitics at slow_cold"):
        flow.final_results(case("flow_checks.log"))


def test_fast_corner_on_nominal_rc_fails():
    text = case("flow_final_checks.log").replace("result parasitics fast_hot min", "result parasitics fast_hot nom")
    with pytest.raises(flow.FlowError, match="fast_hot was timed on nom RC, not min RC"):
        flow.final_results(text)


@pytest.mark.parametrize("name, count", [("max_slew", 2), ("max_capacitance", 1), ("max_fanout", 5)])
def test_electrical_counts(name, count):
    _, counts = flow.final_results(case(f"flow_checks_{name}.log"))
    assert counts[name] == count
    assert sum(counts.values()) == count


@pytest.mark.parametrize("name", flow.ELECTRICAL)
def test_electrical_count_reaches_violations(name):
    slacks, counts = flow.final_results(case(f"flow_checks_{name}.log"))
    lines = flow.figure_lines(0, 0, slacks, counts)
    assert f"violations = {counts[name]}" in lines
    assert f"{name} = {counts[name]}" in lines
    assert len({line.split(" = ")[0] for line in lines}) == len(lines)


def test_duplicated_result_line_fails():
    with pytest.raises(flow.FlowError, match="printed hold_slack_ns at fast_cold twice"):
        flow.final_results(case("flow_checks_duplicate.log"))


@pytest.mark.parametrize("name", flow.ELECTRICAL)
def test_electrical_count_without_limit_fails(name):
    lines = [line for line in case("flow_final_checks.log").splitlines() if line.startswith(f"result {name}_limit ")]
    assert len(lines) == 1
    text = case("flow_final_checks.log").replace(lines[0], f"result {name}_limit 1.0000000150474662e+30")
    with pytest.raises(flow.FlowError, match=f"{name} has no limit"):
        flow.final_results(text)


@pytest.mark.parametrize("name", flow.ELECTRICAL)
def test_electrical_count_missing(name):
    text = case("flow_final_checks.log").replace(f"result {name} 0\n", "")
    with pytest.raises(flow.FlowError, match=f"printed no {name}$"):
        flow.final_results(text)


@pytest.mark.parametrize("value", ["2.5", "-1", "x"])
def test_electrical_count_garbled(value):
    text = case("flow_final_checks.log").replace("result max_fanout 0", f"result max_fanout {value}")
    with pytest.raises(flow.FlowError):
        flow.final_results(text)


def test_final_results_missing_corner():
    text = "\n".join(line for line in case("flow_final_checks.log").splitlines()
                     if not line.startswith("result hold_slack_ns fast_hot"))
    with pytest.raises(flow.FlowError, match="no hold_slack_ns at fast_hot"):
        flow.final_results(text)


@pytest.mark.parametrize("value", ["8.34.2", "nan", "inf", "-"])
def test_final_results_garbled_slack(value):
    text = case("flow_final_checks.log").replace("setup_slack_ns slow_hot 8.429528424985392",
                                                 f"setup_slack_ns slow_hot {value}")
    with pytest.raises(flow.FlowError):
        flow.final_results(text)


def test_final_results_untimed_corner():
    text = case("flow_final_checks.log").replace("hold_slack_ns slow_cold 0.5083653641936855",
                                                 "hold_slack_ns slow_cold 1e+30")
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.final_results(text)


@pytest.mark.parametrize("line, message", [
    ("result routed 1", "unrouted"),
    ("result constrained 1", "unconstrained"),
])
def test_final_results_failed_state(line, message):
    text = case("flow_final_checks.log").replace(line, line[:-1] + "0")
    with pytest.raises(flow.FlowError, match=message):
        flow.final_results(text)


def test_final_results_missing_antenna():
    text = case("flow_final_checks.log").replace("result antenna 0", "")
    with pytest.raises(flow.FlowError, match="no antenna"):
        flow.final_results(text)


def test_final_results_empty_log():
    with pytest.raises(flow.FlowError):
        flow.final_results("")


# FILES AND ENTRY
def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.read(tmp_path / "5_route_drc.rpt", "the detailed router's DRC report")


def test_bench_without_flow_scripts(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow:" in result.stderr
