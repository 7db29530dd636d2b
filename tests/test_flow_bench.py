from pathlib import Path

import pytest

from model import flow_bench
from model.flow_bench import FlowBenchError, count_drc, parse, worst_slacks

CASES = Path(__file__).parent / "cases"


def report():
    return (CASES / "flow_report.log").read_text()


def drc():
    return (CASES / "flow_drc.rpt").read_text()


def test_figures_are_read():
    figures, endpoints = parse(report(), drc())
    assert figures == {
        "drc_violations": 2, "antenna_violations": 1, "unrouted_nets": 0, "violations": 3,
        "setup_slack_slow_ns": -0.2510, "hold_slack_slow_ns": 0.3544,
        "setup_slack_fast_ns": 3.3279, "hold_slack_fast_ns": 0.1160,
        "cells": 2519, "area_um2": 23872.9,
    }
    assert endpoints["setup_slack_slow_ns"] == "u_amp_cal.tail[1]$_DFFE_PN0P_/D"
    assert endpoints["hold_slack_fast_ns"] == "u_lor.clear_fb$_DFF_NN0_/D"


def test_clean_router_report_counts_nothing():
    figures, _ = parse(report(), "")
    assert figures["drc_violations"] == 0
    assert figures["violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worse_slack_is_kept_in_either_order(order):
    lines = ["slack slow setup 0.5000 a/D", "slack slow setup -1.2500 b/D"][::order]
    lines += ["slack slow hold 0.0200 c/D", "slack slow hold 0.0100 d/D"][::order]
    lines += ["slack fast setup 2.0000 e/D", "slack fast hold 1.0000 f/D"]
    worst = worst_slacks(lines)
    assert worst[("slow", "setup")] == (-1.25, "b/D")
    assert worst[("slow", "hold")] == (0.01, "d/D")


def test_missing_section_fails():
    with pytest.raises(FlowBenchError, match="slack"):
        parse((CASES / "flow_report_no_slack.log").read_text(), drc())


def test_garbled_line_fails():
    with pytest.raises(FlowBenchError, match="area_um2"):
        parse((CASES / "flow_report_garbled.log").read_text(), drc())


def test_report_cut_short_fails():
    text = report()
    with pytest.raises(FlowBenchError, match="end"):
        parse(text[:text.index("== end")], drc())


def test_corner_without_path_fails():
    text = "\n".join(line for line in report().splitlines() if not line.startswith("slack fast hold"))
    with pytest.raises(FlowBenchError, match="hold at fast"):
        parse(text, drc())


def test_repeated_figure_fails():
    text = report().replace("unrouted_nets = 0\n", "unrouted_nets = 0\nunrouted_nets = 2\n")
    with pytest.raises(FlowBenchError, match="twice"):
        parse(text, drc())


def test_garbled_drc_report_fails():
    with pytest.raises(FlowBenchError):
        count_drc("Number of violations = 2\n" + drc())


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.main() == 1
    assert "FLOW_HOME" in (tmp_path / "flow.log").read_text()
    assert not (tmp_path / "results").exists()
