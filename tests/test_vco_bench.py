import json
import math
from pathlib import Path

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


# BANK FIT AND CHECKED PAIRS

def curved_bank(f_zero, unit, curvature, scale=1.0):
    sums = scale * unit * np.arange(32)
    return f_zero / np.sqrt(1 + sums + curvature * sums ** 2)


@pytest.mark.parametrize("curvature", [0.2, -0.1, 0.0])
def test_bank_fit_passes_through_a_curved_bank(curvature):
    top = curved_bank(3.6e9, 0.012, curvature)
    terms, found = vco_bench.bank_terms(top[0], {bit: top[2 ** bit] for bit in range(5)}, top[31])
    assert found == pytest.approx(curvature, abs=1e-9)
    assert np.max(np.abs(vco_bench.bank_fit(terms, found, top[0], top[31]) - top)) < 1.0
    other = curved_bank(3.4e9, 0.012, curvature, scale=0.8)
    assert np.max(np.abs(vco_bench.bank_fit(terms, found, other[0], other[31]) - other)) < 1.0


def test_bank_fit_needs_falling_bits():
    top = curved_bank(3.6e9, 0.012, 0.1)
    bits = {bit: top[2 ** bit] for bit in range(5)}
    bits[3] = top[0] * 1.01
    with pytest.raises(MeasureError):
        vco_bench.bank_terms(top[0], bits, top[31])
    with pytest.raises(MeasureError):
        vco_bench.bank_terms(top[0], {bit: top[2 ** bit] for bit in range(4)}, top[31])


def test_a_pair_never_mixes_simulated_and_fitted_ends():
    # Band 15's simulated bottom lies 45 MHz above the fit, as the ss run with a fourth slice gave. Mixed with
    # the fitted top of band 15 it would put band 15 above band 14.
    fit_low, fit_high = bank([40e6] * 32)
    simulated = {15: (fit_low[15] + 45e6, fit_high[15] + 45e6), 16: (fit_low[16] + 45e6, fit_high[16] + 45e6)}
    shares, measured = vco_bench.pair_shares(fit_low, fit_high, simulated)
    assert measured == [15]
    assert shares[14] == pytest.approx(100 * 13 / 27, rel=1e-9)
    assert shares[15] == pytest.approx(100 * 13 / 27, rel=1e-9)
    with pytest.raises(MeasureError):
        vco_bench.overlap_pct(np.where(np.arange(32) == 15, fit_low + 45e6, fit_low), fit_high)


def test_pair_shares_fail_on_garbled_ends():
    fit_low, fit_high = bank([40e6] * 8)
    with pytest.raises(MeasureError):
        vco_bench.pair_shares(fit_low[:7], fit_high, {})
    with pytest.raises(MeasureError):
        vco_bench.pair_shares(fit_low, fit_high, {2: (fit_high[2], fit_low[2]), 3: (fit_low[3], fit_high[3])})


def test_first_pair_is_the_least_fitted_in_either_order():
    fit_low, fit_high = bank([40e6] * 5 + [32e6] + [40e6] * 26)
    assert vco_bench.next_pair(fit_low, fit_high, {}) in (4, 5)
    fit_low, fit_high = bank([40e6] * 26 + [32e6] + [40e6] * 5)
    assert vco_bench.next_pair(fit_low, fit_high, {}) in (25, 26)


def two_dips():
    # Band 5 narrow, so pairs 4 and 5 overlap 44.4%, and band 20 less so (pairs 19 and 20 at 48.1%); others 63%.
    spans = [44e6] * 32
    spans[5], spans[20] = 34e6, 36e6
    return bank(spans)


def test_a_fitted_pair_the_fit_cannot_clear_is_simulated_next():
    fit_low, fit_high = two_dips()
    fitted, _ = vco_bench.pair_shares(fit_low, fit_high, {})
    assert fitted[19] == pytest.approx(100 * 13 / 27, rel=1e-9)
    # Band 4 simulated 2 MHz higher at its bottom: the fit overstates pair 4 by about 7%, so pair 19 can no
    # longer be cleared.
    simulated = {4: (fit_low[4] + 2e6, fit_high[4]), 5: (fit_low[5], fit_high[5]), 6: (fit_low[6], fit_high[6])}
    shares, _ = vco_bench.pair_shares(fit_low, fit_high, simulated)
    optimism = vco_bench.fit_optimism(fit_low, fit_high, simulated)
    assert optimism == pytest.approx(fitted[4] - shares[4], rel=1e-9)
    assert 6 < optimism < 9
    assert vco_bench.next_pair(fit_low, fit_high, simulated) in (19, 20)
    # Simulated 2 MHz lower, the fit understates pair 4, and pair 19 is cleared.
    simulated[4] = (fit_low[4] - 2e6, fit_high[4])
    assert vco_bench.fit_optimism(fit_low, fit_high, simulated) == 0.0
    assert vco_bench.next_pair(fit_low, fit_high, simulated, margin=1.0) is None


def test_least_overlap_takes_a_fitted_bound_below_the_simulated_pairs():
    fit_low, fit_high = two_dips()
    fitted, _ = vco_bench.pair_shares(fit_low, fit_high, {})
    simulated = {band: (fit_low[band], fit_high[band]) for band in (4, 5, 6)}
    share, pair, measured = vco_bench.least_overlap(fit_low, fit_high, simulated, margin=2.0)
    assert (pair, measured) == (4, True)
    assert share == pytest.approx(fitted[4], rel=1e-9)
    share, pair, measured = vco_bench.least_overlap(fit_low, fit_high, simulated, margin=5.0)
    assert pair in (19, 20) and measured is False
    assert share == pytest.approx(fitted[19] - 5.0, rel=1e-9)


class StoredBank:
    """A bench whose quick starts read the band ends of a stored vco bench run."""

    def __init__(self, path):
        record = json.loads(Path(path).read_text())
        self.vdd = record["vdd"]
        self.ends = {(band, bool(fallback), round(vctrl, 6)): frequency for band, fallback, vctrl, frequency in record["ends"]}
        self.asked = []

    def quick(self, settings):
        self.asked += list(settings)
        return [{"setting": setting, "f": self.ends[(setting.band, setting.fallback, round(setting.vctrl, 6))]}
                for setting in settings]


def test_coverage_of_a_stored_ss_bank():
    stored = StoredBank(f"{CASES}/vco_band_ends_ss.json")
    report = vco_bench.coverage(stored, 7, 3)
    assert len(stored.asked) <= 13 + 2 * 4 * vco_bench.CHECK_ROUNDS
    for mode in ("tail", "fallback"):
        figures = report[mode]
        low = [stored.ends[(band, mode == "fallback", 0.35)] for band in range(32)]
        high = [stored.ends[(band, mode == "fallback", 1.36)] for band in range(32)]
        truth, _ = vco_bench.overlap_pct(low, high)
        assert figures["overlap"] <= truth + 1e-9
        assert figures["overlap"] > truth - 15
        assert figures["fmin"] == stored.ends[(31, mode == "fallback", 0.35)]
        assert figures["fmax"] == stored.ends[(0, mode == "fallback", 1.36)]
        assert len(figures["simulated"]) >= 2


def test_coverage_fails_on_a_missing_end():
    stored = StoredBank(f"{CASES}/vco_band_ends_ss.json")
    del stored.ends[(16, False, 1.36)]
    with pytest.raises(KeyError):
        vco_bench.coverage(stored, 7, 3)


# CALIBRATION RULE

LADDER = {code: 0.6 + 0.005 * code for code in range(128)}


def test_level_code_is_the_highest_level_exceeded():
    assert vco_bench.level_code(0.6 + 0.005 * 40 + 0.001, LADDER) == 40
    assert vco_bench.level_code(0.6 + 0.005 * 40 - 0.001, LADDER) == 39
    assert vco_bench.level_code(10.0, LADDER) == 127
    assert vco_bench.level_code(0.0, LADDER) == 0


def test_level_code_from_a_bracketing_window():
    window = {code: LADDER[code] for code in (0, 39, 40, 41, 42, 109)}
    assert vco_bench.level_code(LADDER[40] + 0.001, window) == 40
    assert vco_bench.level_code(LADDER[40] - 0.001, window) == 39
    assert vco_bench.level_code(0.1, window) == 0


def test_level_code_asks_for_the_codes_next_to_the_nearer_trip():
    window = {code: LADDER[code] for code in (0, 44, 45, 109)}
    with pytest.raises(vco_bench.MissingTrip) as missing:
        vco_bench.level_code(LADDER[42] + 0.001, window)                 # nearer to code 44's trip, one step of 5 mV
    assert missing.value.codes == [42, 43]
    window = {code: LADDER[code] for code in (0, 30, 31, 109)}
    with pytest.raises(vco_bench.MissingTrip) as missing:
        vco_bench.level_code(LADDER[33] + 0.001, window)                 # nearer to code 31's trip
    assert missing.value.codes == [33, 34]
    with pytest.raises(vco_bench.MissingTrip) as missing:
        vco_bench.level_code(LADDER[33] + 0.001, {code: LADDER[code] for code in (0, 31, 109)})
    assert missing.value.codes == [32, 33]                               # no measured step, so one code in


def test_level_code_needs_rising_trips():
    window = {39: LADDER[39], 40: LADDER[41], 41: LADDER[40]}
    with pytest.raises(MeasureError):
        vco_bench.level_code(LADDER[40] + 0.001, window)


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


def test_res_high_po_variant_has_three_terminals():
    library = vco_bench.subcircuits(open(f"{CASES}/vco_loads.spice").read())
    devices = dict(vco_bench.device_terminals(library, "det", ["vdd", "0", "tankp", "tankn", "peak"], "xamp."))
    assert devices["xamp.xr1"] == ["tankp", "xamp.mid", "0"]


def test_unknown_kit_device_fails():
    library = vco_bench.subcircuits(open(f"{CASES}/vco_loads.spice").read())
    with pytest.raises(VcoError):
        vco_bench.device_terminals(library, "odd", ["a", "b"], "x.")


def test_tank_devices_of_a_load():
    library = vco_bench.subcircuits(open(f"{CASES}/vco_loads.spice").read())
    devices = vco_bench.device_terminals(library, "det", ["vdd", "0", "tankp", "tankn", "peak"], "xamp.")
    names = [name for name, _ in vco_bench.on_tank(devices)]
    # the detector pair, the resistor and the coupling cap touch the tank, and the device behind the cap follows it
    assert sorted(names) == ["xamp.xcc", "xamp.xdn", "xamp.xdp", "xamp.xmg", "xamp.xr1"]


def test_detector_trough_sets_the_stress():
    # a gate on the tank with its drain at vdd sees vdd plus the depth of the trough below ground
    time = np.linspace(0, 1e-9, 201)
    tank = 0.8 + 0.9 * np.sin(2 * math.pi * 3.2e9 * time)
    waves = {"vdd": (time, np.full_like(time, 1.89)), "tankp": (time, tank), "xamp.peak": (time, np.full_like(time, 1.0))}
    devices = [("xamp.xdp", ["vdd", "tankp", "xamp.peak", "xamp.peak"])]
    volts, device, nets = vco_bench.stress(waves, devices)
    assert volts == pytest.approx(1.89 - (0.8 - 0.9), abs=1e-3)
    assert set(nets) == {"vdd", "tankp"}


# SETTLING

def settling_tank(tau, stop=40e-9, rise=False, frequency=3.2e9, step=6.25e-12):
    time = np.arange(0, stop, step)
    share = 0.05 * np.exp(-time / tau)
    amplitude = 1.5 * (1 - share if rise else 1 + share)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def test_cycle_amplitudes_of_a_steady_sine():
    time = np.arange(0, 5e-9, 6.25e-12)
    mids, amplitudes = vco_bench.cycle_amplitudes(time, 0.8 * np.sin(2 * math.pi * 3.2e9 * time + 1.0), 0.5e-9, 4.5e-9)
    assert len(amplitudes) >= 11
    assert np.all(np.abs(amplitudes / 0.8 - 1) < 2e-4)
    assert np.all(np.diff(mids) == pytest.approx(1 / 3.2e9, rel=1e-3))


def test_settle_time_of_an_exponential():
    # relative slope 0.05 / tau * exp(-t / tau) falls to 0.05% a nanosecond at 20.2 ns for tau = 8 ns, and the
    # fit over each 3 ns window lags that by about half a window
    time, value = settling_tank(8e-9)
    mids, amplitudes = vco_bench.cycle_amplitudes(time, value, 0, 40e-9)
    settle = vco_bench.settle_time(mids, amplitudes, 0)
    assert 20.5e-9 < settle < 23e-9
    slow = vco_bench.cycle_amplitudes(*settling_tank(16e-9, stop=60e-9), 0, 60e-9)
    assert vco_bench.settle_time(*slow, 0) > 30e-9


def test_settle_time_same_for_rise_and_fall():
    falling = vco_bench.cycle_amplitudes(*settling_tank(8e-9), 0, 40e-9)
    rising = vco_bench.cycle_amplitudes(*settling_tank(8e-9, rise=True), 0, 40e-9)
    assert vco_bench.settle_time(*rising, 0) == pytest.approx(vco_bench.settle_time(*falling, 0), abs=0.7e-9)


def test_settle_time_from_a_later_start():
    mids, amplitudes = vco_bench.cycle_amplitudes(*settling_tank(8e-9), 0, 40e-9)
    assert vco_bench.settle_time(mids, amplitudes, 10e-9) == pytest.approx(vco_bench.settle_time(mids, amplitudes, 0) - 10e-9, abs=0.4e-9)


def test_a_ramp_never_settles():
    time = np.arange(0, 30e-9, 6.25e-12)
    value = (1.0 + 0.002e9 * time) * np.sin(2 * math.pi * 3.2e9 * time)
    mids, amplitudes = vco_bench.cycle_amplitudes(time, value, 0, 30e-9)
    assert vco_bench.settle_time(mids, amplitudes, 0) == pytest.approx(mids[-1], abs=1e-12)


def test_settle_needs_a_whole_window():
    mids, amplitudes = vco_bench.cycle_amplitudes(*settling_tank(8e-9, stop=2.5e-9), 0, 2.5e-9)
    with pytest.raises(MeasureError):
        vco_bench.settle_time(mids, amplitudes, 0)


# TAIL PEAK AND PRESETS

def test_peak_code_in_both_orders():
    amplitudes = [1.0, 1.1, 1.2, 1.3, 1.25, 1.2, 1.1, 1.0]
    assert vco_bench.peak_code(amplitudes) == 3
    assert vco_bench.peak_code(amplitudes[::-1]) == 4


def test_peak_code_needs_eight_finite_values():
    with pytest.raises(MeasureError):
        vco_bench.peak_code([1.0] * 7)
    with pytest.raises(MeasureError):
        vco_bench.peak_code([1.0] * 7 + [float("nan")])


def test_preset_match():
    preset = vco_bench.presets.Preset(cur=5, tail=3, band=9, search_band=10)
    assert vco_bench.preset_match(preset, 5, 3, 9) == 1
    assert vco_bench.preset_match(preset, 5, 3, 10) == 1
    assert vco_bench.preset_match(preset, 5, 3, 7) == 0
    assert vco_bench.preset_match(preset, 4, 3, 9) == 0
    assert vco_bench.preset_match(preset, 5, 4, 9) == 0
    assert vco_bench.preset_match(preset, 5, None, 9) == 0
    fallback = vco_bench.presets.Preset(cur=5, tail=4, band=9, fallback=True)
    assert vco_bench.preset_match(fallback, 5, None, 9) == 1
    assert vco_bench.preset_match(fallback, 5, 4, 9) == 0


def test_missing_preset_fails():
    with pytest.raises(KeyError):
        vco_bench.presets.preset("sf")


# RULE ON MEASURED TRIPS

def test_core_code_keeps_the_last_code_under_the_top_level():
    trips = dict(LADDER)
    top = 100                                                     # 1.1 V
    rising = {code: 0.901 + 0.05 * code for code in range(8)}   # cur 4 is 1 mV over the top level
    assert vco_bench.core_code(rising, trips, top) == 3
    rising[4] = 1.099
    assert vco_bench.core_code(rising, trips, top) == 4
    assert vco_bench.core_code({0: 1.5, 1: 1.6}, trips, top) == 0


def test_core_code_needs_the_codes_in_order():
    with pytest.raises(MeasureError):
        vco_bench.core_code({0: 0.9, 2: 1.0}, dict(LADDER), 100)


def test_comparator_check():
    trips = dict(LADDER)
    assert vco_bench.comparator_check(0.9, trips, 100)
    assert not vco_bench.comparator_check(0.55, trips, 100)    # level 0 does not trip
    assert not vco_bench.comparator_check(1.2, trips, 100)     # the top level trips


def test_lock_point_between_curve_points_in_either_order():
    curve = {0.8: 3.19e9, 1.0: 3.21e9, 1.2: 3.23e9}
    assert vco_bench.lock_point(curve, 0.9) == pytest.approx(0.9)
    assert vco_bench.lock_point({0.8: 3.21e9, 1.0: 3.19e9}, 0.9) == pytest.approx(0.9)
    assert vco_bench.lock_point(curve, 0.9, target=3.225e9) == pytest.approx(1.15)


def test_lock_point_outside_the_curve_fails():
    with pytest.raises(MeasureError):
        vco_bench.lock_point({0.8: 3.21e9, 1.0: 3.23e9}, 0.9)


def test_design_codes_are_the_level_and_the_test_level():
    levels = vco_bench.comparator.levels(1.8)
    amplitude = (levels[70] + levels[71]) / 2
    assert vco_bench.design_codes(amplitude, 1.8) == {70, 71}
    assert vco_bench.design_codes(levels[0] / 2, 1.8) == {0, 1}


def test_design_codes_scaled_by_measured_trips():
    # trips measured 2% under the table at both ends move the guess up by the codes that 2% spans
    levels = vco_bench.comparator.levels(1.8)
    measured = {0: 0.98 * levels[0], 109: 0.98 * levels[109]}
    amplitude = (levels[70] + levels[71]) / 2
    guess = vco_bench.design_codes(amplitude, 1.8, measured=measured)
    assert min(guess) > 71
    assert vco_bench.level_code(amplitude, {code: 0.98 * levels[code] for code in guess | set(measured)}) == min(guess)


class FakeTrips:
    def __init__(self, levels, drop=()):
        self.levels, self.drop, self.asked = levels, set(drop), []

    def __call__(self, folder, codes, *, header, netlist, vdd, temp=None, common_mode, parallel=2):
        self.asked.append(sorted(codes))
        return {code: self.levels[code] for code in codes if code not in self.drop}


class FakeBench:
    folder = Path("unused")
    header = netlist = Path("unused")


def test_rule_measures_the_codes_it_reaches(monkeypatch):
    from model import amp_bench
    levels = {code: 0.6 + 0.005 * code for code in range(128)}
    fake = FakeTrips(levels)
    monkeypatch.setattr(amp_bench, "measure_trips", fake)
    comparator = vco_bench.Comparator(FakeBench(), 1.8)
    comparator.common = 0.8
    fallback = levels[40] + 0.001
    passing, failing = levels[41] + 0.001, levels[41] - 0.001
    amplitudes = [failing, passing, passing, passing, failing, failing, failing, failing]
    # the design table's guess is three codes high, so the rule steps down by the measured fine step
    assert comparator.decide(vco_bench.tail_code, amplitudes, fallback, guess=[0, 43, 44]) == (2, 41)
    assert fake.asked == [[0, 43, 44], [40, 41]]


def test_rule_fails_on_a_missing_trip(monkeypatch):
    from model import amp_bench
    levels = {code: 0.6 + 0.005 * code for code in range(128)}
    monkeypatch.setattr(amp_bench, "measure_trips", FakeTrips(levels, drop=[41]))
    comparator = vco_bench.Comparator(FakeBench(), 1.8)
    comparator.common = 0.8
    with pytest.raises(VcoError):
        comparator.decide(vco_bench.tail_code, [0.8] * 8, levels[40] + 0.001, guess=[0, 40, 41])


# WAVEFORM FILES

def test_read_waves_of_the_tank_case():
    waves = vco_bench.read_waves(f"{CASES}/vco_tank.data", ["tankp", "tankn"])
    assert set(waves) == {"tankp", "tankn"}
    assert len(waves["tankp"][0]) == len(waves["tankn"][1]) > 100


def test_read_waves_garbled_and_short_fail():
    with pytest.raises(MeasureError):
        vco_bench.read_waves(f"{CASES}/vco_garbled.data", ["tankp", "tankn"])
    with pytest.raises(MeasureError):
        vco_bench.read_waves(f"{CASES}/vco_tank.data", ["tankp", "tankn", "extra"])
    with pytest.raises(MeasureError):
        vco_bench.read_waves(f"{CASES}/missing.data", ["tankp"])


# NGSPICE RUNS

def stub_bench(monkeypatch, outcomes):
    bench = vco_bench.Bench.__new__(vco_bench.Bench)
    bench.runs, bench.sessions, bench.reruns, bench.cpu = 0, 0, 0, {}
    decks = []

    def ngspice(folder):
        decks.append((folder / "deck.sp").read_text())
        return outcomes[len(decks) - 1]

    monkeypatch.setattr(bench, "ngspice", ngspice)
    return bench, decks


def test_a_cosh_overflow_reruns_without_klu(monkeypatch, tmp_path):
    bench, decks = stub_bench(monkeypatch, [(1, ["Error: 21025 out of range for cosh"]), (0, [])])
    bench.run_deck(tmp_path / "quick_x", "* deck\n.options klu\n.end\n", None, 3)
    assert bench.reruns == 1 and bench.runs == 3
    assert ".options klu" in decks[0] and ".options klu" not in decks[1]


def test_other_failures_are_not_rerun(monkeypatch, tmp_path):
    bench, decks = stub_bench(monkeypatch, [(1, ["Error: Timestep too small"]), (0, [])])
    with pytest.raises(VcoError):
        bench.run_deck(tmp_path / "quick_x", "* deck\n.options klu\n.end\n", None, 1)
    assert len(decks) == 1 and bench.reruns == 0


def test_a_rerun_that_fails_again_fails(monkeypatch, tmp_path):
    overflow = (1, ["Error: 21025 out of range for cosh"])
    bench, decks = stub_bench(monkeypatch, [overflow, overflow])
    with pytest.raises(VcoError):
        bench.run_deck(tmp_path / "quick_x", "* deck\n.options klu\n.end\n", None, 1)
    assert len(decks) == 2
