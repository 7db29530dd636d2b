import shutil
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 625e-12


def clock(delay, duty=0.5, period=PERIOD, stop=6e-9, step=1e-12, edge=40e-12):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return time, 1.8 * value


def figures(case, start=1e-9, range_start=0.5e-9):
    return measure.quad_figures(CASES / case, 1.8, 3.2e9, 2.4e9, 4.2e9, start, range_start)


# SKEW AND DUTY

@pytest.mark.parametrize("skew", [2e-12, -2e-12, 0.0])
def test_quarter_skew_sign_and_size(skew):
    time, first = clock(0.1e-9)
    _, second = clock(0.1e-9 + PERIOD / 4 + skew)
    assert measure.quarter_skew(time, first, second, 0.9, 1e-9) == pytest.approx(skew, abs=0.05e-12)


def test_quarter_skew_of_a_missing_phase_fails():
    time, first = clock(0.1e-9)
    with pytest.raises(MeasureError):
        measure.quarter_skew(time, first, np.zeros_like(first), 0.9, 1e-9)


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_known(share):
    time, value = clock(0.1e-9, share)
    assert measure.duty(time, value, 0.9, 1e-9) == pytest.approx(share, abs=0.001)


# DIVISION

def quadrature(fin, ratio=2, order=(0, 1, 2, 3)):
    period = ratio / fin
    phases = [clock(0.1e-9 + k * period / 4, period=period)[1] for k in order]
    return clock(0.1e-9, period=period)[0], phases


def test_divides_by_two_in_quadrature():
    time, phases = quadrature(3.2e9)
    assert measure.divides(time, phases, 3.2e9, 0.9, 1e-9)


def test_divide_by_four_is_not_division():
    time, phases = quadrature(3.2e9, ratio=4)
    assert not measure.divides(time, phases, 3.2e9, 0.9, 1e-9)


def test_reversed_quadrature_is_not_division():
    time, phases = quadrature(3.2e9, order=(0, 3, 2, 1))
    assert not measure.divides(time, phases, 3.2e9, 0.9, 1e-9)


def test_stopped_phase_is_not_division():
    time, phases = quadrature(3.2e9)
    phases[2] = np.zeros_like(phases[2])
    assert not measure.divides(time, phases, 3.2e9, 0.9, 1e-9)


def test_range_stops_at_the_first_failure():
    assert measure.division_range({2.4e9: True, 3.2e9: True, 4.2e9: True}, 3.2e9) == (2.4e9, 4.2e9)
    assert measure.division_range({2.4e9: False, 3.2e9: True, 4.2e9: True}, 3.2e9) == (3.2e9, 4.2e9)
    assert measure.division_range({2.4e9: True, 3.2e9: True, 4.2e9: False}, 3.2e9) == (2.4e9, 3.2e9)


def test_range_without_the_centre_fails():
    with pytest.raises(MeasureError):
        measure.division_range({2.4e9: True, 3.2e9: False, 4.2e9: True}, 3.2e9)


# BENCH FILES

def test_bench_figures_from_files():
    result = figures("quad_skew")
    assert result["fout_ghz"] == pytest.approx(1.6, abs=1e-4)
    assert result["skew_ps"] == pytest.approx(2.0, abs=0.1)
    assert result["pin_skew_ps"] == pytest.approx(2.0, abs=0.1)
    assert result["duty_min_pct"] == pytest.approx(45.0, abs=0.2)
    assert result["duty_max_pct"] == pytest.approx(55.0, abs=0.2)
    assert (result["fin_low_ghz"], result["fin_high_ghz"]) == (2.4, 4.2)


def test_bench_figures_other_order_and_a_failed_high_end():
    result = figures("quad_slow")
    assert result["skew_ps"] == pytest.approx(-1.5, abs=0.1)
    assert result["duty_min_pct"] == pytest.approx(45.0, abs=0.2)
    assert result["duty_max_pct"] == pytest.approx(55.0, abs=0.2)
    assert (result["fin_low_ghz"], result["fin_high_ghz"]) == (2.4, 3.2)


def test_garbled_bench_file_fails():
    with pytest.raises(MeasureError):
        figures("quad_garbled")


def test_missing_bench_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.quad_figures(tmp_path, 1.8, 3.2e9, 2.4e9, 4.2e9, 1e-9, 0.5e-9)


def test_command_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["quad"]) == 1


# MISMATCH SAMPLES

def test_sample_reads_the_main_file_alone(tmp_path):
    shutil.copy(CASES / "quad_skew" / "quad_main.data", tmp_path)
    result = measure.quad_figures(tmp_path, 1.8, 3.2e9, 2.4e9, 4.2e9, 1e-9, 0.5e-9, ranges=False)
    assert result["skew_ps"] == pytest.approx(2.0, abs=0.1)
    assert "fin_low_ghz" not in result and "fin_high_ghz" not in result


def test_corner_run_without_range_files_fails(tmp_path):
    shutil.copy(CASES / "quad_skew" / "quad_main.data", tmp_path)
    with pytest.raises(MeasureError):
        measure.quad_figures(tmp_path, 1.8, 3.2e9, 2.4e9, 4.2e9, 1e-9, 0.5e-9)


def test_sample_command_needs_the_main_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert measure.main(["quad"]) == 1
    shutil.copy(CASES / "quad_skew" / "quad_main.data", tmp_path)
    assert measure.main(["quad", "--start", "1e-9"]) == 0
    printed = capsys.readouterr().out
    assert "pin_duty_pct = " in printed and "fin_low_ghz" not in printed
