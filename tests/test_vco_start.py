import math

import numpy as np
import pytest

from model import presets, vco_start
from model.measure import MeasureError

STEP = 6.25e-12
STOP = 20e-9
F = 3.2e9


def start_wave(envelope, stop=STOP):
    """A differential tank voltage at 3.2 GHz whose amplitude follows envelope(time)."""
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, envelope(time) * np.sin(2 * math.pi * F * time + 0.3)


# READ OF ONE START

def test_steady_start_reads_its_amplitude_and_frequency():
    result = vco_start.read_start(*start_wave(lambda t: 1.2 + 0 * t), STOP)
    assert result["amp"] == pytest.approx(1.2, rel=1e-3)
    assert result["f"] == pytest.approx(F, rel=1e-4)
    assert result["settled"] and not result["rising"]


def test_half_the_amplitude_reads_half():
    full = vco_start.read_start(*start_wave(lambda t: 1.2 + 0 * t), STOP)["amp"]
    half = vco_start.read_start(*start_wave(lambda t: 0.6 + 0 * t), STOP)["amp"]
    assert half == pytest.approx(full / 2, rel=1e-3)


def test_dying_start_is_falling_and_small():
    # A kick of 0.3 V that decays with 2 ns, as a tank whose loss the pairs do not cover.
    result = vco_start.read_start(*start_wave(lambda t: 0.3 * np.exp(-t / 2e-9)), STOP)
    assert not result["settled"] and not result["rising"]
    assert result["amp"] < 0.3 * math.exp(-17e-9 / 2e-9)
    assert vco_start.decided(result, 0.78)


def test_growing_start_is_not_decided():
    result = vco_start.read_start(*start_wave(lambda t: 0.3 * np.exp(t / 20e-9)), STOP)
    assert result["rising"] and not result["settled"]
    assert not vco_start.decided(result, 0.78)
    assert not vco_start.decided(result, 2.0)


def test_start_falling_from_above_the_trip_is_not_decided():
    result = vco_start.read_start(*start_wave(lambda t: 0.9 + 0.6 * np.exp(-t / 8e-9)), STOP)
    assert not result["rising"] and not result["settled"]
    assert not vco_start.decided(result, 0.78)
    assert vco_start.decided(result, 1.2)


def test_flat_tank_reads_zero_and_is_decided():
    time = np.arange(0, STOP + STEP / 2, STEP)
    result = vco_start.read_start(time, 0 * time, STOP)
    assert result["amp"] == 0 and result["f"] is None and not result["rising"]
    assert vco_start.decided(result, 0.78)


def test_tank_that_stops_before_the_end_has_no_frequency():
    result = vco_start.read_start(*start_wave(lambda t: np.where(t < 12e-9, 1.0, 0.0)), STOP)
    assert result["f"] is None and not result["rising"]
    assert result["amp"] == pytest.approx(0, abs=1e-9)


def test_garbled_or_short_waves_fail():
    time, value = start_wave(lambda t: 1.0 + 0 * t)
    bad = value.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        vco_start.read_start(time, bad, STOP)
    with pytest.raises(MeasureError):
        vco_start.read_start(time[: len(time) // 2], value[: len(time) // 2], STOP)
    with pytest.raises(MeasureError):
        vco_start.read_start(time, value[:-1], STOP)
    with pytest.raises(MeasureError):
        vco_start.read_start(time[:1], value[:1], STOP)


# WORST START

def test_least_picks_the_smaller_in_both_orders():
    low, high = {"amp": 0.4}, {"amp": 1.3}
    assert vco_start.least([low, high]) is low
    assert vco_start.least([high, low]) is low
    with pytest.raises(MeasureError):
        vco_start.least([])


# SETTINGS

def test_settings_cover_the_bands_around_the_preset_and_the_start_band():
    preset = presets.preset("ss")
    chosen = vco_start.settings_of(preset, 1.71)
    tail = [setting.band for setting in chosen if not setting.fallback]
    search = [setting.band for setting in chosen if setting.fallback and setting.cur == 0]
    assert tail[0] == preset.band
    assert sorted(tail) == list(range(preset.band - 2, preset.band + 5))
    assert search == tail + [vco_start.START_BAND]
    assert all(setting.cur == preset.cur and setting.tail == preset.tail for setting in chosen if not setting.fallback)
    assert all(setting.vctrl == pytest.approx(0.855) for setting in chosen)
