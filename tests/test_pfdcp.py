import math
from pathlib import Path

import numpy as np
import pytest

from model import measure, pfdcp
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def kick(name):
    return measure.read_columns(CASES / name, ["replica"])["replica"]


# REPLICA LOOP DAMPING

def test_ringing_kick_gives_its_damping_and_frequency():
    zeta, ring = pfdcp.damping(*kick("pfdcp_kick_ring.data"), 100.2e-9, 399e-9)
    assert zeta == pytest.approx(0.08, rel=0.03)
    assert ring == pytest.approx(26e6, rel=0.02)


def test_well_damped_kick():
    zeta, ring = pfdcp.damping(*kick("pfdcp_kick_damped.data"), 100.2e-9, 399e-9)
    assert zeta == pytest.approx(0.6, rel=0.03)
    assert ring == pytest.approx(12e6, rel=0.03)


def test_kick_without_ringing_reads_critically_damped():
    zeta, ring = pfdcp.damping(*kick("pfdcp_kick_overdamped.data"), 100.2e-9, 399e-9)
    assert zeta == 1.0
    assert ring == pytest.approx(1 / (2 * np.pi * 30e-9), rel=0.03)


def test_kick_outside_the_run_fails():
    with pytest.raises(MeasureError):
        pfdcp.damping(*kick("pfdcp_kick_ring.data"), 100e-9, 500e-9)


def test_flat_waveform_has_no_kick():
    time = np.linspace(0, 400e-9, 2001)
    with pytest.raises(MeasureError):
        pfdcp.damping(time, np.full_like(time, 0.9), 100e-9, 399e-9)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "pfdcp_garbled.data", ["replica"])
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "pfdcp_missing.data", ["replica"])


# CHARGE AND LOCK POINT

def test_charge_of_a_pulse():
    time = np.array([0, 1e-9, 1.1e-9, 1.6e-9, 1.7e-9, 10e-9])
    current = np.array([0, 0, 120e-6, 120e-6, 0, 0])
    assert pfdcp.charge(time, current, 0, 10e-9) == pytest.approx(120e-6 * 0.6e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        pfdcp.charge(time, current, 0, 11e-9)


def test_zero_offset_from_charges():
    offsets = np.array([4e-12, 10e-12, 16e-12])
    charges = 118e-6 * (offsets - 7e-12)
    error, slope = pfdcp.zero_offset(offsets, charges)
    assert error == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(118e-6)
    # The same points in the other order
    error, _ = pfdcp.zero_offset(offsets[::-1], charges[::-1])
    assert error == pytest.approx(7e-12, abs=1e-15)


def test_charge_falling_with_delay_has_no_lock_point():
    offsets = np.array([4e-12, 10e-12])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset(offsets, -118e-6 * (offsets - 7e-12))


def test_zero_offset_needs_two_points():
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([5e-12], [1e-16])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset([5e-12, 6e-12], [1e-16, float("nan")])


# SPUR

def test_line_amplitude_takes_only_its_own_line():
    time = np.linspace(0, 30e-9, 30001)
    value = 2e-3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 5e-3 * np.sin(2 * np.pi * 200e6 * time) + 1e4 * time
    assert pfdcp.line_amplitude(time, value, 10e-9, 100e6) == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(MeasureError):
        pfdcp.line_amplitude(time, value, 25e-9, 100e6)


def pump_cycle(offset, mismatch=0.0, current=100e-6, reset=200e-12):
    """Pump current of one cycle from its reference edge at 3 ns: up from the reference edge and dn from the
    feedback edge, both until the reset that follows the later one. up is larger by the mismatch."""
    time = np.linspace(0, 10e-9, 200001)
    edge = 3e-9
    end = edge + max(0.0, offset) + reset
    up = (time >= edge) & (time < end)
    down = (time >= edge + offset) & (time < end)
    return time, current * (1 + mismatch) * up - current * down


def phasors_at(offsets, mismatch=0.0):
    return [pfdcp.line_phasor(*pump_cycle(offset, mismatch), 0.0, 100e6) for offset in offsets]


def test_line_of_a_net_charge_is_twice_it_over_the_period():
    charge = 100e-6 * 8e-12
    assert abs(phasors_at([8e-12])[0]) == pytest.approx(2 * charge / 10e-9, rel=0.01)


def test_line_at_zero_charge_of_matched_pulses_is_nil():
    offsets = [6e-12, -4e-12, 16e-12]
    assert pfdcp.line_at(offsets, phasors_at(offsets), 0.0) < 1e-2 * abs(phasors_at([6e-12])[0])


@pytest.mark.parametrize("mismatch", [0.04, -0.04])
def test_line_at_the_fitted_offset_is_the_mismatch_line(mismatch):
    # The zero-charge offset of a mismatched pump, and the line that its pulses leave there.
    zero = -mismatch * 200e-12 / (1 + mismatch) if mismatch < 0 else -mismatch * 200e-12
    time, current = pump_cycle(zero, mismatch)
    assert abs(np.trapezoid(current, time)) < 1e-3 * 100e-6 * 200e-12
    expected = pfdcp.line_amplitude(time, current, 0.0, 100e6)
    offsets = [zero - 10e-12, zero, zero + 10e-12]
    found = pfdcp.line_at(offsets[::2] + [zero + 3e-12], phasors_at(offsets[::2] + [zero + 3e-12], mismatch), zero)
    assert found == pytest.approx(expected, rel=0.05)
    assert found < 0.5 * abs(phasors_at([zero + 3e-12], mismatch)[0])


def test_line_doubles_with_the_mismatch():
    single = pfdcp.line_at([-9e-12, -1e-12], phasors_at([-9e-12, -1e-12], 0.02), -0.02 * 200e-12)
    double = pfdcp.line_at([-13e-12, -3e-12], phasors_at([-13e-12, -3e-12], 0.04), -0.04 * 200e-12)
    assert double == pytest.approx(2 * single, rel=0.1)


@pytest.mark.parametrize("offsets, phasors", [([1e-12], [1e-6]), ([1e-12, 1e-12], [1e-6, 2e-6]),
                                              ([1e-12, 2e-12], [1e-6]), ([1e-12, 2e-12], [1e-6, complex("nan")])])
def test_line_at_refuses_too_little_or_garbled_input(offsets, phasors):
    with pytest.raises(MeasureError):
        pfdcp.line_at(offsets, phasors, 0.0)


def test_spur_from_narrowband_fm():
    assert pfdcp.spur_dbc(55e6, 1.5e-3) == pytest.approx(20 * math.log10(55e6 * 1.5e-3 / 2e8), abs=1e-9)
    assert pfdcp.spur_dbc(55e6, 1.5e-3) == pytest.approx(-67.69, abs=0.01)
    assert pfdcp.spur_dbc(110e6, 1.5e-3) - pfdcp.spur_dbc(55e6, 1.5e-3) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(55e6, 0.0)
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(-55e6, 1.5e-3)


# PUMP CURRENTS

def test_mismatch_sign_and_worst():
    assert pfdcp.mismatch_pct(121e-6, 119e-6) == pytest.approx(200 * 2 / 240)
    assert pfdcp.mismatch_pct(119e-6, 121e-6) == pytest.approx(-200 * 2 / 240)
    assert pfdcp.worst([0.5, -1.2, 0.9]) == -1.2
    assert pfdcp.worst([-1.2, 0.9, 0.5][::-1]) == -1.2
    assert pfdcp.worst([1.3, -1.2]) == 1.3
    with pytest.raises(MeasureError):
        pfdcp.mismatch_pct(0.0, 120e-6)
    with pytest.raises(MeasureError):
        pfdcp.worst([])


# RESET PULSE AND LOCK WINDOW

def waves(up_edges, dn_edges, vdd=1.8):
    time = np.linspace(0, 10e-9, 10001)
    def pulse(rise, fall):
        return vdd * ((time > rise) & (time < fall))
    return {"up": (time, pulse(*up_edges)), "dn": (time, pulse(*dn_edges))}


def test_reset_width_is_the_overlap():
    assert pfdcp.reset_width(waves((2.0e-9, 2.2e-9), (2.01e-9, 2.19e-9)), 2e-9, 1.8) == pytest.approx(180e-12, abs=2e-12)
    assert pfdcp.reset_width(waves((2.05e-9, 2.25e-9), (2.0e-9, 2.24e-9)), 2e-9, 1.8) == pytest.approx(190e-12, abs=2e-12)


def test_pulses_that_do_not_overlap_fail():
    with pytest.raises(MeasureError):
        pfdcp.reset_width(waves((2.0e-9, 2.2e-9), (2.3e-9, 2.5e-9)), 2e-9, 1.8)
    with pytest.raises(MeasureError):
        pfdcp.reset_width(waves((5.0e-9, 5.2e-9), (2.0e-9, 2.2e-9)), 2e-9, 1.8)


# DECK OUTPUT

def test_results_from_the_log():
    found = pfdcp.read_results((CASES / "pfdcp_log.txt").read_text())
    assert found == {"c_filter": pytest.approx(7.38744e-15), "r_filter": pytest.approx(4.4012e4), "up_0": pytest.approx(1.2011e-4)}


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        pfdcp.read_results((CASES / "pfdcp_log_garbled.txt").read_text())


def test_paired_edges():
    edges = np.array([10.457e-9, 20.456e-9, 30.456e-9])
    assert np.allclose(pfdcp.paired(edges, [20.4e-9, 10.5e-9]), [20.456e-9, 10.457e-9])
    with pytest.raises(MeasureError):
        pfdcp.paired(edges, [25e-9])


def test_window_margins_from_pulse_end_to_sample():
    time = np.linspace(0, 10e-9, 10001)
    vdd = 1.8
    def high(rise, fall):
        return vdd * ((time > rise) & (time < fall))
    waves = {"up_pulse": (time, high(2.00e-9, 2.18e-9)), "ref_sample": (time, high(2.28e-9, 5e-9)),
             "dn_pulse": (time, high(2.01e-9, 2.18e-9)), "fb_sample": (time, high(2.30e-9, 5e-9))}
    late, early = pfdcp.window_margins(waves, 2.0e-9, 2.01e-9, vdd)
    assert late == pytest.approx(100e-12, abs=2e-12)
    assert early == pytest.approx(120e-12, abs=2e-12)
    waves["fb_sample"] = (time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        pfdcp.window_margins(waves, 2.0e-9, 2.01e-9, vdd)


# NGSPICE RUNS

def stub_bench(tmp_path):
    bench = pfdcp.Bench.__new__(pfdcp.Bench)
    bench.folder, bench.cpu, bench.spent, bench.runs, bench.reruns = tmp_path, 0.0, {}, 0, 0
    return bench


def test_a_cosh_overflow_reruns_without_klu(tmp_path, fake_ngspice):
    fake_ngspice('if grep -q "options klu" deck.sp; then echo "Error: 951.494 out of range for cosh"; exit 1; fi\n'
                 'echo "@@ spur 1.5"\n')
    bench = stub_bench(tmp_path)
    folder, results = bench.simulate("oscillator_b15", ["* deck", ".options klu", ".end"], ["spur"])
    assert bench.reruns == 1 and bench.runs == 2 and results["spur"] == 1.5
    assert ".options klu" not in (folder / "deck.sp").read_text()


def test_a_rerun_that_fails_again_fails(tmp_path, fake_ngspice):
    fake_ngspice('echo "Error: 951.494 out of range for cosh"; exit 1\n')
    bench = stub_bench(tmp_path)
    with pytest.raises(pfdcp.BenchError):
        bench.simulate("oscillator_b15", ["* deck", ".options klu", ".end"], [])
    assert bench.reruns == 1


def test_other_failures_are_not_rerun(tmp_path, fake_ngspice):
    fake_ngspice('echo "Error: Timestep too small"; exit 1\n')
    bench = stub_bench(tmp_path)
    with pytest.raises(pfdcp.BenchError):
        bench.simulate("oscillator_b15", ["* deck", ".options klu", ".end"], [])
    assert bench.reruns == 0 and bench.runs == 1


# SEARCH STOP

def test_search_stops_on_fb_alone():
    watch, resume = pfdcp.first_edge_stop(0.855, 2e-9)
    assert watch == ["stop when v(fb) > 0.8550"]
    assert "time" not in " ".join(watch)
    assert resume[1] == "while now < 2.0000e-09"
    assert resume.index("  stop when v(fb) < 0.8550") < resume.index("  stop when v(fb) > 0.8550")
