import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

PERIOD = 625e-12
STEP = 1e-12


def clock(delay, duty=0.5, period=PERIOD, stop=6e-9, edge=40e-12):
    time = np.arange(0, stop, STEP)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return time, 1.8 * value


def write(path, signals):
    np.savetxt(path, np.column_stack([column for pair in signals for column in pair]), fmt="%.9e")


def bench_files(folder, pin_skew=0.0, pin_duties=(0.5, 0.5, 0.5, 0.5), pins=True):
    raw = [clock(0.1e-9 + k * PERIOD / 4) for k in range(4)]
    cml = [(raw[0][0], raw[0][1] - 0.9), (raw[1][0], raw[1][1] - 0.9)]
    delays = [0.3e-9, 0.3e-9 + PERIOD / 4 + pin_skew, 0.3e-9 + PERIOD / 2, 0.3e-9 + 3 * PERIOD / 4]
    gated = [clock(delay, duty) for delay, duty in zip(delays, pin_duties)]
    write(folder / "quad_main.data", raw + cml + (gated if pins else []))
    for name, fin in (("quad_low.data", 2.4e9), ("quad_high.data", 4.2e9)):
        write(folder / name, [clock(0.1e-9 + k * 2 / fin / 4, period=2 / fin, stop=3e-9) for k in range(4)])
    return folder


def figures(folder):
    return measure.quad_figures(folder, 1.8, 3.2e9, 2.4e9, 4.2e9, 1e-9, 0.5e-9)


# WORST DUTY

@pytest.mark.parametrize("duties, expected", [((49.2, 50.5), 49.2), ((50.5, 49.2), 49.2), ((49.6, 50.7), 50.7),
                                              ((50.7, 49.6), 50.7), ((50.1, 50.3, 49.8), 50.3)])
def test_worst_duty_is_furthest_from_half_and_keeps_its_sign(duties, expected):
    assert measure.worst_duty(duties) == expected


def test_worst_duty_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_duty([])


# PIN FIGURES

@pytest.mark.parametrize("skew", [3e-12, -4e-12])
def test_pin_skew_known(tmp_path, skew):
    result = figures(bench_files(tmp_path, pin_skew=skew))
    assert result["pin_skew_ps"] == pytest.approx(skew * 1e12, abs=0.05)
    assert result["skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_pin_duty_low_pin(tmp_path):
    result = figures(bench_files(tmp_path, pin_duties=(0.5, 0.492, 0.505, 0.5)))
    assert result["pin_duty_pct"] == pytest.approx(49.2, abs=0.02)
    assert result["pin_duty_min_pct"] == pytest.approx(49.2, abs=0.02)
    assert result["pin_duty_max_pct"] == pytest.approx(50.5, abs=0.02)
    assert result["duty_min_pct"] == pytest.approx(50.0, abs=0.02)


def test_pin_duty_high_pin_in_the_other_order(tmp_path):
    result = figures(bench_files(tmp_path, pin_duties=(0.507, 0.5, 0.5, 0.496)))
    assert result["pin_duty_pct"] == pytest.approx(50.7, abs=0.02)


def test_pins_missing_from_the_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        figures(bench_files(tmp_path, pins=False))


def test_stuck_pin_fails(tmp_path):
    bench_files(tmp_path)
    rows = np.loadtxt(tmp_path / "quad_main.data")
    rows[:, 19] = 0.0
    np.savetxt(tmp_path / "quad_main.data", rows, fmt="%.9e")
    with pytest.raises(MeasureError):
        figures(tmp_path)
