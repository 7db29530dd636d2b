from pathlib import Path

import pytest

from model.logic_bench import LogicBenchError, assertion_errors, read_results

CASES = Path(__file__).parent / "cases"


def test_results_give_pass_and_fail_per_case():
    results = read_results(CASES / "logic_results.xml")
    assert results == {"coldstart_tt": "pass", "count_readback": "fail", "stop_sequence": "fail"}


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_garbled.xml", "logic_results_missing.xml"])
def test_unreadable_results_raise(name):
    with pytest.raises(LogicBenchError):
        read_results(CASES / name)


def test_assertion_reports_are_counted():
    assert assertion_errors((CASES / "logic_assertion.log").read_text()) == 2


def test_clean_log_has_no_assertion():
    text = (CASES / "logic_assertion.log").read_text()
    clean = "\n".join(line for line in text.splitlines() if not line.startswith("ERROR"))
    assert assertion_errors(clean) == 0
