import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def swap_paths(text):
    # A report holds one path for each group, each ending on its slack line.
    first, second = text.split("slack (MET)\n", 1)
    return second.lstrip("\n") + "\n" + first + "slack (MET)\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ROUTE VIOLATIONS

def test_violations_are_counted():
    assert flow_run.route_violations(CASES / "flow_route_drc.rpt") == 5


def test_empty_report_is_a_clean_route(tmp_path):
    assert flow_run.route_violations(write(tmp_path, "drc.rpt", "")) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(tmp_path / "drc.rpt")


def test_truncated_route_report_fails(tmp_path):
    lines = (CASES / "flow_route_drc.rpt").read_text().splitlines()[:-1]
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(write(tmp_path, "drc.rpt", "\n".join(lines)))


def test_foreign_text_is_no_route_report(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(write(tmp_path, "drc.rpt", "Error: detailed_route failed\n"))


# WORST SLACK

def test_setup_report_gives_its_worst_path():
    assert flow_run.worst_slack(CASES / "flow_setup_slow.rpt", "max") == pytest.approx(98.0147)


def test_hold_report_gives_its_worst_path():
    assert flow_run.worst_slack(CASES / "flow_hold_fast.rpt", "min") == pytest.approx(0.1437)


@pytest.mark.parametrize("name, path_type, worst", [
    ("flow_setup_slow.rpt", "max", 98.0147),
    ("flow_hold_fast.rpt", "min", 0.1437),
])
def test_worst_path_does_not_depend_on_order(tmp_path, name, path_type, worst):
    text = (CASES / name).read_text()
    swapped = swap_paths(text)
    assert swapped != text
    assert flow_run.worst_slack(write(tmp_path, name, swapped), path_type) == pytest.approx(worst)


def test_violated_path_is_negative(tmp_path):
    text = (CASES / "flow_hold_fast.rpt").read_text()
    text = text.replace("0.1437   slack (MET)", "-0.0213   slack (VIOLATED)")
    assert flow_run.worst_slack(write(tmp_path, "hold.rpt", text), "min") == pytest.approx(-0.0213)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(CASES / "flow_hold_fast.rpt", "max")


@pytest.mark.parametrize("old, new", [
    ("98.0147   slack (MET)", "98.0147   slack (VIOLATED)"),
    ("98.0147   slack (MET)", "slack (MET)"),
    ("98.0147   slack (MET)", "98.0l47   slack (MET)"),
])
def test_garbled_slack_fails(tmp_path, old, new):
    text = (CASES / "flow_setup_slow.rpt").read_text().replace(old, new)
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(write(tmp_path, "setup.rpt", text), "max")


def test_report_without_paths_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(write(tmp_path, "setup.rpt", "No paths found.\n"), "max")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(tmp_path / "setup.rpt", "max")
