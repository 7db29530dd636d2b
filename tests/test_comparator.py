from pathlib import Path

import numpy as np
import pytest

from model import amp_bench, comparator
from model.amp_bench import MeasureError

CASES = Path(__file__).parent / "cases"


# LEVELS

def test_levels_rise_with_every_code():
    levels = comparator.levels(1.8)
    assert len(levels) == comparator.LEVELS == 128
    assert all(high > low for low, high in zip(levels, levels[1:]))


def test_level_values_at_nominal_supply():
    levels = comparator.levels(1.8)
    assert levels[0] == pytest.approx(0.60 * 1.55)
    assert levels[8] == pytest.approx(0.76 * 1.55)
    assert levels[16] == pytest.approx(0.91 * 1.55)
    assert levels[127] == pytest.approx((0.91 + 13 * 8 * 0.0027 + 7 * 0.0027) * 1.55)


def test_fine_step_under_a_third_of_a_percent():
    levels = comparator.levels(1.8)
    steps = np.diff(levels[16:])
    assert np.allclose(steps, 0.0027 * 1.55)
    assert max(steps) / comparator.AMPLITUDE_TYPICAL <= 0.003


def test_levels_follow_the_supply():
    low, nominal, high = (comparator.levels(vdd) for vdd in (1.71, 1.8, 1.89))
    assert low[50] == pytest.approx(nominal[50] * 0.95)
    assert high[50] == pytest.approx(nominal[50] * 1.05)


def test_fine_bits_are_the_low_bits():
    # code 9 is one fine step above code 8, code 16 one coarse tap above code 8
    assert comparator.fraction(9) - comparator.fraction(8) == pytest.approx(0.0027)
    assert comparator.fraction(16) - comparator.fraction(8) == pytest.approx(0.91 - 0.76)


def test_stress_code_is_a_valid_high_code():
    assert isinstance(comparator.STRESS_CODE, int)
    assert 64 <= comparator.STRESS_CODE < comparator.LEVELS
    assert comparator.FINE_STEP_CODES == 1


@pytest.mark.parametrize("vdd", [0, -1.8, 3.3, float("nan"), "1.8", None, True])
def test_bad_supply_fails(vdd):
    with pytest.raises(comparator.LevelError):
        comparator.levels(vdd)


@pytest.mark.parametrize("code", [-1, 128, 1.5, True, "7"])
def test_bad_code_fails(code):
    with pytest.raises(comparator.LevelError):
        comparator.fraction(code)


# TRIALS

def test_trials_from_a_log():
    trials = amp_bench.parse_trials((CASES / "amp_trials.log").read_text(), 1.8)
    assert len(trials) == 10
    assert trials[0] == (0, 1.65424, False)
    assert trials[1] == (1, 1.89866, True)
    assert trials[-1] == (9, 1.73349, True)


def test_garbled_trial_line_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials((CASES / "amp_trials_garbled.log").read_text(), 1.8)


def test_log_without_trials_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials("Circuit: * montail amplitude comparator trip\n", 1.8)


def test_undecided_ok_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials("trial 3 1.5 0.9\n", 1.8)


# TRIP POINT

def test_trip_from_the_log():
    trials = amp_bench.parse_trials((CASES / "amp_trials.log").read_text(), 1.8)
    trip, half_width = amp_bench.trip_point([(amplitude, passed) for _, amplitude, passed in trials])
    assert trip == pytest.approx((1.73253 + 1.73349) / 2)
    assert half_width == pytest.approx((1.73349 - 1.73253) / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_does_not_depend_on_order(order):
    trials = [(0.90, False), (0.95, True), (0.92, False), (0.93, True)][::order]
    trip, half_width = amp_bench.trip_point(trials)
    assert trip == pytest.approx(0.925)
    assert half_width == pytest.approx(0.005)


def test_pass_below_a_fail_fails():
    with pytest.raises(MeasureError):
        amp_bench.trip_point([(0.90, True), (0.95, False)])


@pytest.mark.parametrize("passed", [True, False])
def test_one_sided_bracket_fails(passed):
    with pytest.raises(MeasureError):
        amp_bench.trip_point([(0.90, passed), (0.95, passed)])


# DECISION TIME

def waves(decisions, delay_rise, delay_fall, period=10e-9, step=5e-12, vdd=1.8):
    """Strobe rising at 5 ns and every period, high for half of it, and ok following each decision."""
    time = np.arange(0, period * len(decisions) + 5e-9, step)
    phase = np.mod(time - 5e-9, period)
    strobe = np.where((time >= 5e-9) & (phase < period / 2), vdd, 0.0)
    ok = np.zeros_like(time)
    for index, decision in enumerate(decisions):
        edge = 5e-9 + index * period
        change = edge + (delay_rise if decision else delay_fall)
        ok[time >= change] = vdd if decision else 0.0
    return time, strobe, ok


def test_decision_delays_known():
    time, strobe, ok = waves([True, True, False, True], 0.8e-9, 1.3e-9)
    delays = amp_bench.decision_delays(time, strobe, ok, 1.8)
    assert len(delays) == 3
    assert max(delays) == pytest.approx(1.3e-9, abs=10e-12)
    assert min(delays) == pytest.approx(0.8e-9, abs=10e-12)


def test_delay_counts_from_the_rising_strobe():
    # an ok edge 6 ns after a rising strobe is 1 ns after its falling edge, and must read 6 ns
    time, strobe, ok = waves([True], 6e-9, 6e-9)
    delays = amp_bench.decision_delays(time, strobe, ok, 1.8)
    assert delays[0] == pytest.approx(6e-9, abs=10e-12)


def test_ok_that_never_moves_fails():
    time, strobe, ok = waves([False, False], 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        amp_bench.decision_delays(time, strobe, ok, 1.8)


def test_power_up_edge_is_not_a_decision():
    time = np.arange(0, 20e-9, 5e-12)
    strobe = np.where(time > 10e-9, 1.8, 0.0)
    ok = np.where(time > 2e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        amp_bench.decision_delays(time, strobe, ok, 1.8)
    ok = np.where((time > 2e-9) & (time < 11.5e-9), 1.8, 0.0)
    delays = amp_bench.decision_delays(time, strobe, ok, 1.8)
    assert len(delays) == 1
    assert delays[0] == pytest.approx(1.5e-9, abs=10e-12)


# WORST

@pytest.mark.parametrize("values, expected", [([0.3, -0.7, 0.5], -0.7), ([-0.7, 0.3, 0.9], 0.9)])
def test_worst_keeps_the_sign(values, expected):
    assert amp_bench.worst(values) == expected
    assert amp_bench.worst(values[::-1]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        amp_bench.worst([])
