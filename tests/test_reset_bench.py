from pathlib import Path

import pytest

from model.reset_bench import ResetBenchError, parse

CASES = Path(__file__).parent / "cases"


def test_figures_are_read():
    figures = parse((CASES / "logic_reset.log").read_text())
    assert figures == {"unknown_before_settle": 9, "samples": 3161, "unknown_outputs": 1}


def test_missing_figure_raises():
    with pytest.raises(ResetBenchError):
        parse((CASES / "logic_reset_short.log").read_text())


def test_repeated_figure_raises():
    text = (CASES / "logic_reset.log").read_text()
    with pytest.raises(ResetBenchError):
        parse(text + "unknown_outputs = 0\n")
