import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

PERIOD = 625e-12
STEP = 1e-12


def write(folder, i_amplitude=0.25, q_amplitude=0.25, skew=0.0, q_period=PERIOD, period=PERIOD, delay=40e-12):
    time = np.arange(0, 5.5e-9, STEP)
    i_diff = i_amplitude * np.sin(2 * np.pi * (time - 0.1e-9) / period)
    q_diff = q_amplitude * np.sin(2 * np.pi * (time - 0.1e-9 - period / 4 - skew) / q_period)
    clock = 1.2 * np.sin(2 * np.pi * (time - 0.1e-9 + delay) / (period / 2))
    np.savetxt(folder / "quaddiv.data", np.column_stack([time, i_diff, time, q_diff, time, clock]), fmt="%.12e")
    return folder


def figures(folder):
    return measure.quaddiv_figures(folder, 3.2e9, 4e-9)


@pytest.mark.parametrize("skew", [2e-12, -2e-12, 0.0])
def test_skew_sign_and_size(tmp_path, skew):
    assert figures(write(tmp_path, skew=skew))["skew_ps"] == pytest.approx(1e12 * skew, abs=0.05)


@pytest.mark.parametrize("delay", [30e-12, 70e-12])
def test_delay_from_the_clock_crossing(tmp_path, delay):
    assert figures(write(tmp_path, delay=delay))["delay_ps"] == pytest.approx(1e12 * delay, abs=0.1)


def test_frequency_is_half_the_input(tmp_path):
    assert figures(write(tmp_path))["fout_ghz"] == pytest.approx(1.6, rel=1e-3)


@pytest.mark.parametrize("amplitudes, expected", [((0.25, 0.2), 400.0), ((0.2, 0.25), 400.0)])
def test_swing_is_the_smaller_one_in_both_orders(tmp_path, amplitudes, expected):
    swing = figures(write(tmp_path, i_amplitude=amplitudes[0], q_amplitude=amplitudes[1]))["swing_mv"]
    assert swing == pytest.approx(expected, rel=1e-3)


def test_output_at_the_input_frequency_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(write(tmp_path, period=PERIOD / 2, q_period=PERIOD / 2))


def test_q_at_another_frequency_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(write(tmp_path, q_period=1.1 * PERIOD))


def test_two_columns_fail(tmp_path):
    time = np.arange(0, 5.5e-9, STEP)
    np.savetxt(tmp_path / "quaddiv.data", np.column_stack([time, np.sin(time * 1e10), time, np.cos(time * 1e10)]))
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_stuck_q_fails(tmp_path):
    write(tmp_path, q_amplitude=0.0)
    data = np.loadtxt(tmp_path / "quaddiv.data")
    data[:, 3] = 0.3
    np.savetxt(tmp_path / "quaddiv.data", data)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "quaddiv.data").write_text("0 0.1 0 0 0 0\n1e-12 nan\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_command_line_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert measure.main(["quaddiv"]) == 1


def test_command_line_takes_the_input_frequency_of_the_run(tmp_path, monkeypatch, capsys):
    write(tmp_path, period=2 / 4.2e9, q_period=2 / 4.2e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert measure.main(["quaddiv"]) == 1
    monkeypatch.setenv("SIGNOFF_FIN", "4.2e9")
    assert measure.main(["quaddiv"]) == 0
    assert "fout_ghz = 2.1000" in capsys.readouterr().out
