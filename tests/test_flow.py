# ----------------------------------------------------------------------------
# test_flow.py : flow bench reports, figures and failures
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from indar import flow_bench
from indar.flow_bench import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def timing_lines():
    return case("flow_timing.rpt").splitlines()


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------
def test_timing_report_read():
    worst, bus, figures = flow_bench.parse_timing(case("flow_timing.rpt"))
    assert worst["slow", "setup"] == pytest.approx(-3.1839)
    assert worst["slow", "hold"] == pytest.approx(0.1797)
    assert worst["fast", "setup"] == pytest.approx(0.2594)
    assert worst["fast", "hold"] == pytest.approx(0.0567)
    assert len(bus) == 12 * 2 * 2
    assert bus["slow", "setup", 7] == pytest.approx(1.1675)
    assert bus["fast", "hold", 0] == pytest.approx(1.2322)
    assert figures == {"cells": 8321, "cell_area_um2": 110382.7, "die_area_um2": 277212.8}


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.12), (0.12, -0.25)])
def test_worst_slack_over_both_corners(slow, fast):
    worst, bus, figures = flow_bench.parse_timing(case("flow_timing.rpt"))
    worst["slow", "setup"], worst["fast", "setup"] = slow, fast
    figures = flow_bench.summary(worst, bus, figures, 5.0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["slow_setup_slack_ns"] == pytest.approx(slow)
    assert figures["fast_setup_slack_ns"] == pytest.approx(fast)


@pytest.mark.parametrize("first, second", [(0.03, -0.02), (-0.02, 0.03)])
def test_bus_path_sets_the_worst_hold(first, second):
    worst, bus, figures = flow_bench.parse_timing(case("flow_timing.rpt"))
    bus["slow", "hold", 3], bus["fast", "hold", 11] = first, second
    figures = flow_bench.summary(worst, bus, figures, 5.0, 0)
    assert figures["bus_hold_slack_ns"] == pytest.approx(-0.02)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)
    assert figures["bus_setup_slack_ns"] == pytest.approx(min(value for key, value in bus.items() if key[1] == "setup"))


def test_timing_report_without_end_fails():
    lines = [line for line in timing_lines() if line != "end"]
    with pytest.raises(FlowError, match="no end line"):
        flow_bench.parse_timing("\n".join(lines))


def test_timing_report_missing_bus_bit_fails():
    lines = [line for line in timing_lines() if "data_in[5] " not in line]
    with pytest.raises(FlowError, match=r"data_in\[5\]"):
        flow_bench.parse_timing("\n".join(lines))


def test_timing_report_missing_corner_fails():
    lines = [line for line in timing_lines() if not line.startswith("worst fast hold")]
    with pytest.raises(FlowError, match="fast hold"):
        flow_bench.parse_timing("\n".join(lines))


def test_timing_report_missing_cell_count_fails():
    lines = [line for line in timing_lines() if not line.startswith("cells ")]
    with pytest.raises(FlowError, match="cells"):
        flow_bench.parse_timing("\n".join(lines))


@pytest.mark.parametrize("garbled", [
    "worst slow setup INF data_in[0] -> data[0]$_DFF_PN0_/D",
    "worst typ setup 0.1000 data_in[0] -> data[0]$_DFF_PN0_/D",
    "bus slow setup 0.1000 reg_we -> data[0]$_DFF_PN0_/D",
    "cells many",
    "Error: sta-1234 unknown corner",
])
def test_timing_report_garbled_line_fails(garbled):
    lines = timing_lines()
    lines.insert(3, garbled)
    with pytest.raises(FlowError):
        flow_bench.parse_timing("\n".join(lines))


# ----------------------------------------------------------------------------
# Derate written back by the timer
# ----------------------------------------------------------------------------
def test_derate_read_back():
    assert flow_bench.parse_derate(case("flow_timing.sdc")) == pytest.approx(5.0)


def test_derate_of_each_kind():
    text = "\n".join([
        "set_timing_derate -early -cell_delay 0.9500",
        "set_timing_derate -early -net_delay 0.9700",
        "set_timing_derate -late -cell_delay 1.0500",
        "set_timing_derate -late -net_delay 1.0800",
    ])
    assert flow_bench.parse_derate(text) == pytest.approx(3.0)


@pytest.mark.parametrize("early, late, percent", [(0.98, 1.05, 2.0), (0.95, 1.02, 2.0), (0.90, 1.10, 10.0)])
def test_derate_smaller_side_counts(early, late, percent):
    text = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert flow_bench.parse_derate(text) == pytest.approx(percent)


def test_derate_missing_side_fails():
    text = "\n".join(line for line in case("flow_timing.sdc").splitlines() if "-early" not in line)
    with pytest.raises(FlowError, match="early cell, early net"):
        flow_bench.parse_derate(text)


def test_derate_on_nets_alone_fails():
    text = "set_timing_derate -early -net_delay 0.9500\nset_timing_derate -late -net_delay 1.0500\n"
    with pytest.raises(FlowError, match="early cell, late cell"):
        flow_bench.parse_derate(text)


@pytest.mark.parametrize("line", [
    "set_timing_derate -late 1.05x",
    "set_timing_derate -late -cell_delay 1.0500 [get_cells {u_prbs}]",
])
def test_derate_garbled_line_fails(line):
    with pytest.raises(FlowError):
        flow_bench.parse_derate(case("flow_timing.sdc") + line + "\n")


# ----------------------------------------------------------------------------
# Detailed router
# ----------------------------------------------------------------------------
def test_route_violations_counted():
    assert flow_bench.parse_violations(case("flow_route_drc.rpt"), case("flow_route_log.txt")) == 3


def test_clean_route():
    log = case("flow_route_log.txt").replace("= 3.", "= 0.")
    assert flow_bench.parse_violations("", log) == 0


def test_route_report_against_log_fails():
    log = case("flow_route_log.txt").replace("= 3.", "= 2.")
    with pytest.raises(FlowError, match="ends at 2"):
        flow_bench.parse_violations(case("flow_route_drc.rpt"), log)


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route_log.txt").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.parse_violations(case("flow_route_drc.rpt"), log)


# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------
def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    assert flow_bench.main(["--folder", str(tmp_path / "flow")]) == 1
    output = capsys.readouterr()
    assert "FLOW_HOME" in output.err
    assert "_slack_ns" not in output.out


def test_failed_step_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("%:\n\t@echo stopped in $@; exit 2\n")
    monkeypatch.setattr(flow_bench, "CONFIG", tmp_path / "config.mk")
    with pytest.raises(FlowError, match="status 2"):
        flow_bench.make(tmp_path, tmp_path, "synth", "flow.log")
