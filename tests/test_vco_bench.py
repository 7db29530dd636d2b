import math

import numpy as np
import pytest

from model import measure, vco_bench
from model.measure import MeasureError
from model.vco_bench import VcoError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def sine(frequency, amplitude, phase_deg=0.0, harmonic=1, stop=5e-9, step=6.25e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.cos(2 * math.pi * harmonic * frequency * time + math.radians(phase_deg))


# OSCILLATION

def test_tank_case_frequency_and_amplitude():
    waves = measure.read_columns(f"{CASES}/vco_tank.data", ["tankp", "tankn"])
    time, positive = waves["tankp"]
    _, negative = waves["tankn"]
    frequency, amplitude = vco_bench.oscillation(time, positive - negative, 1e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert amplitude == pytest.approx(0.75, rel=2e-3)


def test_single_ended_half_is_half_the_amplitude():
    waves = measure.read_columns(f"{CASES}/vco_tank.data", ["tankp", "tankn"])
    time, positive = waves["tankp"]
    _, amplitude = vco_bench.oscillation(time, positive - 0.8, 1e-9)
    assert amplitude == pytest.approx(0.375, rel=2e-3)


def test_stopped_oscillator_fails():
    time = np.arange(0, 5e-9, 6.25e-12)
    with pytest.raises(MeasureError):
        vco_bench.oscillation(time, 0.01 * np.exp(-time / 1e-10) - 0.02, 1e-9)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(f"{CASES}/vco_garbled.data", ["tankp", "tankn"])


# PHASORS AND TAIL PHASE

def test_phasor_of_second_harmonic():
    time, value = sine(3.2e9, 0.02, 30.0, harmonic=2)
    result = vco_bench.phasor(time, value, 3.2e9, 0.625e-9, 10, 2)    # starts on a whole cycle
    assert abs(result) == pytest.approx(0.02, rel=1e-2)
    assert math.degrees(np.angle(result)) == pytest.approx(30.0, abs=0.5)


def test_phasor_ignores_the_fundamental():
    time, fundamental = sine(3.2e9, 0.8)
    result = vco_bench.phasor(time, fundamental, 3.2e9, 0.5e-9, 10, 2)
    assert abs(result) < 1e-4


def test_tail_phase_sign_follows_the_lead():
    time, current = sine(3.2e9, 1e-3, 0.0, harmonic=2)
    _, leading = sine(3.2e9, 0.02, 35.0, harmonic=2)
    _, lagging = sine(3.2e9, 0.02, -35.0, harmonic=2)
    assert vco_bench.tail_phase(time, leading, current, 3.2e9, 0.3e-9, 12) == pytest.approx(35.0, abs=0.2)
    assert vco_bench.tail_phase(time, lagging, current, 3.2e9, 0.3e-9, 12) == pytest.approx(-35.0, abs=0.2)


def test_tail_phase_is_at_twice_the_fundamental():
    # A phase of 20 degrees at 2f0 is 10 degrees of delay at f0; measuring at f0 would give half.
    time, current = sine(3.2e9, 1e-3, 0.0, harmonic=2)
    _, voltage = sine(3.2e9, 0.02, 20.0, harmonic=2)
    assert vco_bench.tail_phase(time, voltage, current, 3.2e9, 0.3e-9, 12) == pytest.approx(20.0, abs=0.2)


def test_projection_past_the_waveform_fails():
    time, value = sine(3.2e9, 0.02, 0.0, harmonic=2, stop=2e-9)
    with pytest.raises(MeasureError):
        vco_bench.phasor(time, value, 3.2e9, 0.5e-9, 10, 2)


def test_tail_phase_without_current_fails():
    time, voltage = sine(3.2e9, 0.02, 0.0, harmonic=2)
    with pytest.raises(MeasureError):
        vco_bench.tail_phase(time, voltage, np.zeros_like(time), 3.2e9, 0.3e-9, 12)


# COVERAGE

def bank(spans, step=27e6, top=3.6e9):
    centre = top - step * np.arange(len(spans))
    spans = np.asarray(spans, float)
    return centre - spans / 2, centre + spans / 2


def test_overlap_share_known():
    low, high = bank([40e6] * 4)
    share, pair = vco_bench.overlap_pct(low, high)
    assert share == pytest.approx(100 * (40e6 - 27e6) / 27e6, rel=1e-9)


def test_overlap_worst_pair_in_either_order():
    low, high = bank([40e6, 40e6, 40e6, 30e6])
    share, pair = vco_bench.overlap_pct(low, high)
    assert pair == 2
    assert share == pytest.approx(100 * (30e6 / 2 + 20e6 - 27e6) / 27e6, rel=1e-9)
    low, high = bank([30e6, 40e6, 40e6, 40e6])
    share, pair = vco_bench.overlap_pct(low, high)
    assert pair == 0


def test_overlap_gap_is_negative():
    low, high = bank([20e6] * 3)
    share, _ = vco_bench.overlap_pct(low, high)
    assert share == pytest.approx(100 * (20e6 - 27e6) / 27e6, rel=1e-9)


def test_non_monotonic_bank_fails():
    low, high = bank([40e6] * 3)
    low[2], high[2] = low[0] + 1e6, high[0] + 1e6
    with pytest.raises(MeasureError):
        vco_bench.overlap_pct(low, high)


def test_falling_tuning_fails():
    low, high = bank([40e6] * 3)
    with pytest.raises(MeasureError):
        vco_bench.overlap_pct(high, low)


# CALIBRATION RULE

LADDER = [0.6 + 0.005 * code for code in range(128)]


def test_level_code_is_the_highest_level_exceeded():
    assert vco_bench.level_code(0.6 + 0.005 * 40 + 0.001, LADDER) == 40
    assert vco_bench.level_code(0.6 + 0.005 * 40 - 0.001, LADDER) == 39
    assert vco_bench.level_code(10.0, LADDER) == 127
    assert vco_bench.level_code(0.0, LADDER) == 0


def test_level_code_needs_every_level():
    with pytest.raises(MeasureError):
        vco_bench.level_code(1.0, LADDER[:64])


def test_tail_code_middle_of_longest_run():
    fallback = 0.6 + 0.005 * 40 + 0.001                     # L_fb 40, codes tested against level 41
    passing, failing = 0.6 + 0.005 * 41 + 0.001, 0.6 + 0.005 * 41 - 0.001
    amplitudes = [failing, passing, failing, passing, passing, passing, passing, failing]
    assert vco_bench.tail_code(amplitudes, fallback, LADDER) == (4, 41)
    assert vco_bench.tail_code(amplitudes[::-1], fallback, LADDER) == (2, 41)


def test_tail_code_tie_takes_the_lower_run():
    fallback = 0.6 + 0.005 * 40 + 0.001
    passing, failing = 0.6 + 0.005 * 41 + 0.001, 0.6 + 0.005 * 41 - 0.001
    amplitudes = [passing, passing, failing, failing, failing, failing, passing, passing]
    assert vco_bench.tail_code(amplitudes, fallback, LADDER)[0] == 0


def test_no_passing_code_is_fallback():
    fallback = 0.6 + 0.005 * 40 + 0.001
    assert vco_bench.tail_code([fallback] * 8, fallback, LADDER)[0] is None


def test_fallback_at_the_top_level_is_fallback():
    assert vco_bench.tail_code([10.0] * 8, 5.0, LADDER) == (None, 128)


def test_stand_in_ladder_step_and_position():
    levels = vco_bench.stand_in_levels(1.2)
    assert levels[1] - levels[0] == pytest.approx(1.2 * vco_bench.FINE_STEP, rel=1e-9)
    code = vco_bench.level_code(1.2, levels)
    assert levels[code] < 1.2 < levels[code + 1]
    assert vco_bench.tail_code([1.2 * 1.001] * 8, 1.2, levels)[0] is None
    assert vco_bench.tail_code([1.2 * 1.004] * 8, 1.2, levels)[0] == 3


# NETLIST AND STRESS

def test_flattened_terminals():
    library = vco_bench.subcircuits(open(f"{CASES}/vco_netlist.spice").read())
    devices = dict(vco_bench.device_terminals(library, "top", ["tankp", "tankn", "0"], "xdut."))
    assert devices["xdut.xleft.xm1"] == ["tankp", "tankn", "0", "0"]
    assert devices["xdut.xright.xm1"] == ["tankn", "tankp", "0", "0"]
    assert devices["xdut.xright.xc1"] == ["tankn", "xdut.xright.inner"]
    assert devices["xdut.xleft.xr1"] == ["xdut.xleft.inner", "0", "0"]
    assert len(devices) == 6


def test_wrong_pin_count_fails():
    library = vco_bench.subcircuits(open(f"{CASES}/vco_netlist_bad.spice").read())
    with pytest.raises(VcoError):
        vco_bench.device_terminals(library, "top", ["tankp", "tankn", "0"], "xdut.")


def test_stress_worst_pair_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    waves = {"a": (time, np.full(11, 1.9)), "b": (time, np.linspace(-0.1, 0.1, 11)), "c": (time, np.full(11, 1.0))}
    first = [("x1", ["a", "b"]), ("x2", ["c", "0"])]
    assert vco_bench.stress(waves, first)[:2] == (pytest.approx(2.0), "x1")
    assert vco_bench.stress(waves, first[::-1])[:2] == (pytest.approx(2.0), "x1")
    assert vco_bench.stress(waves, [("x2", ["c", "0"]), ("x3", ["b", "0"])])[:2] == (pytest.approx(1.0), "x2")


def test_stress_window_drops_the_start():
    time = np.linspace(0, 1e-9, 11)
    value = np.where(time < 0.3e-9, 2.5, 1.0)
    assert vco_bench.stress({"a": (time, value)}, [("x1", ["a", "0"])], 0.5e-9)[0] == pytest.approx(1.0)


def test_stress_missing_node_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        vco_bench.stress({"a": (time, time)}, [("x1", ["a", "missing"])])
