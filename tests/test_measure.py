import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def clock(period, delay, duty, stop, step=1e-12, edge=20e-12, high=1.8):
    """A trapezoidal clock: first rising edge starts at delay."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    rise, fall = edge, duty * period
    value = np.where(phase < rise, phase / rise, np.where(phase < fall, 1.0, np.where(phase < fall + rise, 1 - (phase - fall) / rise, 0.0)))
    value[time < delay] = 0.0
    return time, high * value


# EDGES

def test_sine_frequency_known():
    time = np.arange(0, 20e-9, 5e-12)
    value = 0.9 + 0.67 * np.sin(2 * math.pi * 3.2e9 * time)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert measure.frequency(edges, 2e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_rise_and_fall_differ_by_the_high_time():
    time, value = clock(10e-9, 1e-9, 0.3, 43e-9)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9 + 10e-12, abs=1e-13)
    assert falls[0] == pytest.approx(1e-9 + 3e-9 + 10e-12, abs=1e-13)
    assert len(rises) == 5 and len(falls) == 4


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


# PHASE ERROR

@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_phase_error_sign_and_size(offset):
    time, ref = clock(10e-9, 1e-9, 0.5, 60e-9)
    _, fb = clock(10e-9, 1e-9 + offset, 0.5, 60e-9)
    ref_edges = measure.crossings(time, ref, 0.9, "rise")
    fb_edges = measure.crossings(time, fb, 0.9, "rise")
    times, errors = measure.phase_errors(ref_edges, fb_edges, 10e-9)
    assert len(errors) >= 5
    assert np.allclose(errors, offset, atol=1e-13)


def test_phase_error_ignores_far_edges():
    times, errors = measure.phase_errors([10e-9, 20e-9], [16e-9, 20.2e-9], 10e-9)
    assert list(times) == [20e-9]
    assert errors[0] == pytest.approx(0.2e-9)


def test_phase_error_without_feedback_fails():
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [], 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [7e-9], 10e-9)


# SETTLING

def test_settling_of_a_decay():
    times = np.arange(1, 200) * 10e-9
    errors = 500e-12 * np.exp(-(times - 10e-9) / 200e-9)
    settle = measure.settling_time(times, errors, 50e-12, 0.0)
    exact = 10e-9 + 200e-9 * math.log(10)
    assert exact <= settle < exact + 10e-9


def test_settling_with_a_late_excursion():
    times = np.arange(1, 11) * 10e-9
    errors = np.array([400, 30, 20, 10, 70, 10, 5, 0, 0, 0]) * 1e-12
    assert measure.settling_time(times, errors, 50e-12, 0.0) == pytest.approx(60e-9)
    assert measure.settling_time(times, -errors, 50e-12, 0.0) == pytest.approx(60e-9)


def test_never_settled():
    times = np.arange(1, 6) * 10e-9
    assert measure.settling_time(times, [0, 0, 0, 0, 60e-12], 50e-12, 0.0) is None


# FILES

def test_read_columns():
    data = measure.read_columns(f"{CASES}/short_clock.data", ["ref", "fb"])
    time, ref = data["ref"]
    assert measure.crossings(time, ref, 0.9, "rise")[0] == pytest.approx(1.5e-10)
    time, fb = data["fb"]
    assert measure.crossings(time, fb, 0.9, "fall")[0] == pytest.approx(4.5e-10)


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(f"{CASES}/no_such.data", ["ref", "fb"])


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(f"{CASES}/garbled.data", ["ref", "fb"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(f"{CASES}/short_clock.data", ["ref", "fb", "vctrl"])


def test_a_point_repeated_at_one_time_keeps_the_later(tmp_path):
    rows = [[0.0, 0.0], [1e-12, 0.5], [1e-12, 0.4], [2e-12, 1.0]]
    (tmp_path / "repeat.data").write_text("\n".join(f"{t:.6e} {v}" for t, v in rows) + "\n")
    time, value = measure.read_columns(tmp_path / "repeat.data", ["v"])["v"]
    assert list(time) == [0.0, 1e-12, 2e-12] and list(value) == [0.0, 0.4, 1.0]


def test_time_running_backwards_fails(tmp_path):
    rows = [[0.0, 0.0], [2e-12, 0.5], [1e-12, 0.4], [3e-12, 1.0]]
    (tmp_path / "back.data").write_text("\n".join(f"{t:.6e} {v}" for t, v in rows) + "\n")
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "back.data", ["v"])


def test_netlist_lines_join_continuations_and_drop_comments():
    text = "* title\nxm1 d g s b nfet w=1 $ reason\n+ l=0.15\n\n  * indented comment\nr1 a b 1k\n"
    lines = measure.netlist_lines(text)
    assert [line.split() for line in lines] == [["xm1", "d", "g", "s", "b", "nfet", "w=1", "l=0.15"], ["r1", "a", "b", "1k"]]


def test_netlist_lines_keep_a_leading_continuation_out():
    assert measure.netlist_lines("+ l=1\nc1 a b 1f") == ["+ l=1", "c1 a b 1f"]


# PHASE HIT OF A CHANGE IN A RUNNING OSCILLATOR

def step_edges(f_old, f_new, step, stop, jump=0.0, bump=0.0, bump_tau=5e-9):
    """Edges of a clock at f_old that turns to f_new at step, with its edges later by jump from the step on and
    by a bump that decays with bump_tau."""
    edges, time = [], 0.0
    while time < stop:
        edges.append(time)
        frequency = f_old if time < step else f_new
        time += 1 / frequency
    edges = np.array(edges)
    late = edges >= step
    edges[late] += jump + bump * np.exp(-(edges[late] - step) / bump_tau)
    return edges


def test_step_phase_of_a_clean_frequency_step():
    found = measure.step_phase(step_edges(3.2e9, 3.21e9, 20e-9, 100e-9), 20e-9, 40e-9, 2e-9)
    assert found["df_hz"] == pytest.approx(10e6, rel=1e-3)
    # 10 MHz for 40 ns builds up 39 ps against the old clock, and nothing beyond the ramp.
    assert found["total_s"] == pytest.approx(-10e6 / 3.21e9 * 40e-9, rel=0.03)
    assert abs(found["hit_s"]) < 0.5e-12
    assert abs(found["end_s"]) < 0.5e-12


@pytest.mark.parametrize("jump", [50e-12, -20e-12])
def test_step_phase_of_a_jump_keeps_size_and_sign(jump):
    # The step falls between two edges, as a change of codes does.
    step = 20.15e-9
    found = measure.step_phase(step_edges(3.2e9, 3.2e9, step, 100e-9, jump=jump), step, 40e-9, 2e-9)
    assert found["hit_s"] == pytest.approx(jump, rel=0.02)
    assert found["end_s"] == pytest.approx(jump, rel=0.02)
    assert abs(found["df_hz"]) < 1e3


def test_step_phase_of_a_bump_reads_its_peak_not_its_end():
    found = measure.step_phase(step_edges(3.2e9, 3.19e9, 20e-9, 100e-9, bump=30e-12), 20e-9, 40e-9, 2e-9)
    assert found["hit_s"] == pytest.approx(30e-12, rel=0.05)
    assert abs(found["end_s"]) < 0.5e-12
    assert found["df_hz"] == pytest.approx(-10e6, rel=1e-3)


def test_step_phase_needs_edges_past_the_span():
    with pytest.raises(measure.MeasureError):
        measure.step_phase(step_edges(3.2e9, 3.2e9, 20e-9, 50e-9), 20e-9, 40e-9, 2e-9)


def test_step_phase_needs_edges_before_the_step():
    with pytest.raises(measure.MeasureError):
        measure.step_phase(step_edges(3.2e9, 3.2e9, 0.5e-9, 100e-9), 0.5e-9, 40e-9, 2e-9)


def test_step_phase_refuses_unordered_edges():
    edges = step_edges(3.2e9, 3.2e9, 20e-9, 100e-9)
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(measure.MeasureError):
        measure.step_phase(edges, 20e-9, 40e-9, 2e-9)
