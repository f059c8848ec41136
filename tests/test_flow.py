# Flow report parsing

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read_case(name):
    return (CASES / name).read_text()


# Slack lines

def test_setup_slack_of_report():
    assert flow.parse_slack(read_case("flow_report_setup.txt"), "max") == pytest.approx(12.3456)


def test_hold_slack_keeps_its_sign():
    assert flow.parse_slack(read_case("flow_report_hold.txt"), "min") == pytest.approx(-0.0412)


def test_slack_of_the_other_check_fails():
    with pytest.raises(flow.FlowError, match="expected worst slack min"):
        flow.parse_slack(read_case("flow_report_setup.txt"), "min")


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="found 0"):
        flow.parse_slack("[INFO RCX-0045] Extract 108 nets\n", "max")


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="found 2"):
        flow.parse_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "1.2ns", "--"])
def test_unreadable_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(f"worst slack max {value}\n", "max")


# Antenna line

def test_antenna_count_of_report():
    assert flow.parse_antennas(read_case("flow_report_setup.txt")) == 2


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="found 0"):
        flow.parse_antennas(read_case("flow_report_hold.txt"))


def test_garbled_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.parse_antennas("antenna violations -1\n")


# DRC report

def test_drc_markers_counted():
    assert flow.count_drc(read_case("flow_drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.count_drc("") == 0


def test_truncated_drc_report_fails():
    lines = read_case("flow_drc_three.rpt").splitlines()
    with pytest.raises(flow.FlowError, match="ends inside a marker"):
        flow.count_drc("\n".join(lines[:-1]))


def test_garbled_drc_report_fails():
    text = read_case("flow_drc_three.rpt").replace("\tbbox = (53.6600", "\tbbox = 53.6600")
    with pytest.raises(flow.FlowError, match="line 6"):
        flow.count_drc(text)


# Missing design

def test_missing_routed_design_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "flow"), "--report-only"]) == 1
    output = capsys.readouterr()
    assert "no routed design" in output.err
    assert "slack_ns" not in output.out
