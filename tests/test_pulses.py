import numpy as np
import pytest

from model.pulses import narrowest_pulse, main

PERIOD = 625e-12


def square(high_share, stop=20 * PERIOD, step=1e-12):
    time = np.arange(0, stop, step)
    value = np.where(np.mod(time, PERIOD) < high_share * PERIOD, 1.8, 0.0)
    value[0] = 0.0
    return time, value


def test_runt_pulse_is_found():
    time, clock = square(0.5)
    out = clock.copy()
    runt = (time > 10 * PERIOD + 0.1e-9) & (time < 10 * PERIOD + 0.22e-9)
    out[(time > 10 * PERIOD) & (time < 11 * PERIOD)] = 0.0
    out[runt] = 1.8
    share, edges, early = narrowest_pulse(time, out, clock, 0.9, 0.0)
    assert share == pytest.approx(0.12e-9 / PERIOD, abs=0.005)


@pytest.mark.parametrize("high, expected", [(0.4, 0.4), (0.6, 0.4), (0.5, 0.5)])
def test_high_and_low_pulses_both_count(high, expected):
    time, clock = square(0.5)
    _, out = square(high)
    share, edges, early = narrowest_pulse(time, out, clock, 0.9, 0.0)
    assert share == pytest.approx(expected, abs=0.005)


def test_edges_before_release_are_counted():
    time, clock = square(0.5)
    out = np.where(time < 2 * PERIOD, clock, 0.0)
    share, edges, early = narrowest_pulse(time, out, clock, 0.9, 3 * PERIOD)
    assert early == edges == 4


def test_silent_output_reads_zero():
    time, clock = square(0.5)
    share, edges, early = narrowest_pulse(time, np.zeros_like(time), clock, 0.9, 0.0)
    assert share == 0.0 and edges == 0


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["--release", "10e-9"]) == 1


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "gate.data").write_text("0 0 0 1.8\n1e-12 nan 1e-12 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["--release", "10e-9"]) == 1
