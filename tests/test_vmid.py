import math

import numpy as np
import pytest

from model import vmid
from model.measure import MeasureError

CASES = __file__.rsplit("/", 1)[0] + "/cases"
HOLD = 100e-9


def decay(start, tau, stop=7e-6, step=1e-9, mid=0.9):
    """vctrl held at start until HOLD, then decaying to mid."""
    time = np.arange(0, stop, step)
    after = np.clip(time - HOLD, 0, None)
    vctrl = np.where(time < HOLD, start, mid + (start - mid) * np.exp(-after / tau))
    return time, vctrl, np.full(len(time), mid)


def waves(low, high, hold=HOLD):
    time = low[0]
    level = np.where(time < hold, 0.0, 1.8)
    return {"vctrl_low": low[:2], "vmid_low": (low[0], low[2]), "vctrl_high": high[:2], "vmid_high": (high[0], high[2]),
            "hold": (time, level)}


# SETTLING TIME

def test_exponential_known_answer():
    time, vctrl, mid = decay(0.35, 500e-9)
    assert vmid.settle_time(time, vctrl - mid, 0.01, HOLD) == pytest.approx(500e-9 * math.log(55), abs=2e-9)


def test_twice_the_time_constant_doubles_the_time():
    time, vctrl, mid = decay(1.45, 1e-6)
    assert vmid.settle_time(time, vctrl - mid, 0.01, HOLD) == pytest.approx(1e-6 * math.log(55), abs=2e-9)


def test_last_entry_counts_not_the_first():
    time = np.arange(0, 5e-6, 1e-9)
    error = np.where(time < 1e-6, 0.5 - 0.5 * time / 1e-6, 0.0)
    error[(time > 2e-6) & (time < 3e-6)] = 0.05
    assert vmid.settle_time(time, error, 0.01, 0.0) == pytest.approx(3e-6, abs=2e-9)


def test_time_counts_from_the_hold():
    time, vctrl, mid = decay(0.35, 500e-9)
    early = vmid.settle_time(time, vctrl - mid, 0.01, HOLD)
    assert vmid.settle_time(time, vctrl - mid, 0.01, 0.0) == pytest.approx(early + HOLD, abs=2e-9)


def test_never_within_the_band_fails():
    time, vctrl, mid = decay(0.35, 5e-6)
    with pytest.raises(MeasureError, match="still"):
        vmid.settle_time(time, vctrl - mid, 0.01, HOLD)


def test_leaving_the_band_at_the_end_fails():
    time = np.arange(0, 7e-6, 1e-9)
    error = np.where(time < 6.9e-6, 0.0, 0.02)
    error[time < HOLD + 0.5e-9] = 0.55
    with pytest.raises(MeasureError, match="still"):
        vmid.settle_time(time, error, 0.01, HOLD)


def test_inside_the_band_at_the_hold_fails():
    time = np.arange(0, 7e-6, 1e-9)
    error = np.where(time < HOLD, 0.55, 0.005)
    with pytest.raises(MeasureError, match="when the hold closes"):
        vmid.settle_time(time, error, 0.01, HOLD)


def test_hold_after_the_waveform_fails():
    time, vctrl, mid = decay(0.35, 500e-9)
    with pytest.raises(MeasureError, match="before the hold"):
        vmid.settle_time(time, vctrl - mid, 0.01, 8e-6)


# HOLD EDGE

def test_hold_edge_known():
    time = np.arange(0, 1e-6, 1e-9)
    assert vmid.hold_time(time, np.where(time < 250e-9, 0.0, 1.8)) == pytest.approx(250e-9, abs=1e-9)


def test_hold_without_a_rise_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="0 times"):
        vmid.hold_time(time, np.full(len(time), 1.8))


# BOTH ENDS

def test_worse_end_low_slower():
    figures = vmid.vmid_figures(waves(decay(0.35, 600e-9), decay(1.45, 300e-9)), 0.01)
    assert figures["vmid_settle_low_ns"] == pytest.approx(600 * math.log(55), abs=2)
    assert figures["vmid_settle_high_ns"] == pytest.approx(300 * math.log(55), abs=2)
    assert figures["vmid_settle_ns"] == figures["vmid_settle_low_ns"]


def test_worse_end_high_slower():
    figures = vmid.vmid_figures(waves(decay(0.35, 300e-9), decay(1.45, 600e-9)), 0.01)
    assert figures["vmid_settle_ns"] == pytest.approx(600 * math.log(55), abs=2)
    assert figures["vmid_settle_ns"] == figures["vmid_settle_high_ns"]


def test_one_end_unsettled_fails():
    with pytest.raises(MeasureError, match="high end"):
        vmid.vmid_figures(waves(decay(0.35, 300e-9), decay(1.45, 5e-6)), 0.01)


# FILES

def test_file_known_answer(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert vmid.main(["--file", "bias_vmid.data"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vmid_settle_low_ns"]) == pytest.approx(2166.7, abs=0.1)
    assert float(printed["vmid_settle_high_ns"]) == pytest.approx(2000.0, abs=0.1)
    assert float(printed["vmid_settle_ns"]) == pytest.approx(2166.7, abs=0.1)


def test_garbled_file_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert vmid.main(["--file", "bias_vmid_garbled.data"]) == 1
    assert "vmid_settle_ns" not in capsys.readouterr().out


def test_missing_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vmid.main([]) == 1
    assert "no waveform file" in capsys.readouterr().err
