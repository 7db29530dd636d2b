import numpy as np
import pytest

from model import step_length
from model.measure import MeasureError

STEP = 100e-12


def pair(response, common):
    """Plus and minus runs whose half difference is STEP times response, with a drift both share."""
    return common + STEP * response, common - STEP * response


def test_the_gap_grows_only_once_the_largest_edge_is_inside():
    modelled = np.exp(-np.arange(25) / 6.0)
    response = modelled.copy()
    response[16] += 0.05
    response[5] -= 0.02
    plus, minus = pair(response, np.linspace(0, 30e-12, 25))
    result, size = step_length.gaps_by_length(plus, minus, modelled)
    assert size == pytest.approx(STEP)
    assert result[12] == (pytest.approx(2.0), 5) and result[15] == (pytest.approx(2.0), 5)
    assert result[18] == (pytest.approx(5.0), 16) and result[25] == (pytest.approx(5.0), 16)


def test_swapped_runs_fail():
    modelled = np.exp(-np.arange(25) / 6.0)
    plus, minus = pair(modelled, np.zeros(25))
    with pytest.raises(MeasureError):
        step_length.gaps_by_length(minus, plus, modelled)


def test_short_runs_or_model_fail():
    modelled = np.exp(-np.arange(25) / 6.0)
    plus, minus = pair(modelled, np.zeros(25))
    with pytest.raises(MeasureError):
        step_length.gaps_by_length(plus[:20], minus[:20], modelled)
    with pytest.raises(MeasureError):
        step_length.gaps_by_length(plus, minus, modelled[:20])


def test_a_garbled_error_file_fails(tmp_path):
    path = tmp_path / "step_plus_error.txt"
    path.write_text("# ref edge (s), fb minus ref (s)\n1e-8 1e-10\n2e-8 nan\n")
    with pytest.raises(MeasureError):
        step_length.read_errors(path)
    path.write_text("1e-8 1e-10 3\n")
    with pytest.raises(MeasureError):
        step_length.read_errors(path)
    with pytest.raises(MeasureError):
        step_length.read_errors(tmp_path / "missing.txt")
