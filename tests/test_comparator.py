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
    assert sorted(trials) == ["h120", "h127", "s120"]
    assert len(trials["h120"]) == 10 and len(trials["s120"]) == 4 and len(trials["h127"]) == 7
    assert trials["h120"][0] == (1.79037, False)
    assert trials["h120"][1] == (1.90111, True)
    assert trials["s120"][-1] == (1.84562, False)


def test_garbled_trial_line_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials((CASES / "amp_trials_garbled.log").read_text(), 1.8)


def test_log_without_trials_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials("Circuit: * montail amplitude comparator\n", 1.8)


def test_undecided_ok_fails():
    with pytest.raises(MeasureError):
        amp_bench.parse_trials("trial h5 3 1.5 0.9 4e-8\n", 1.8)


def test_unbracketed_code_fails():
    text = "trial h16 0 1.36 1.8 4.35e-8\nunbracketed h16\ntrial h23 0 1.4 0 6.85e-8\n"
    with pytest.raises(MeasureError):
        amp_bench.parse_trials(text, 1.8)


@pytest.mark.parametrize("times", [("4.35e-8", "4.35e-8"), ("6.85e-8", "4.35e-8")])
def test_reads_that_do_not_move_on_fail(times):
    # a transient that ended early repeats its last time point
    text = f"trial h16 0 1.36 0 {times[0]}\ntrial h16 1 1.46 1.8 {times[1]}\n"
    with pytest.raises(MeasureError):
        amp_bench.parse_trials(text, 1.8)


# TRIP POINT

def test_trip_from_the_log():
    trials = amp_bench.parse_trials((CASES / "amp_trials.log").read_text(), 1.8)
    trip, half_width = amp_bench.trip_point(trials["h120"])
    assert trip == pytest.approx((1.84661 + 1.84704) / 2)
    assert half_width == pytest.approx((1.84704 - 1.84661) / 2)
    stepped, _ = amp_bench.trip_point(trials["s120"])
    assert stepped == pytest.approx((1.84562 + 1.84622) / 2)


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


# STRESS

PORTS = {port: port for port in amp_bench.PORTS} | {"vss": "0"}


def test_cell_devices_of_the_comparator():
    devices = dict(amp_bench.cell_devices((Path(__file__).parents[1] / "spice" / "amp_cmp.spice").read_text(), "amp_cmp", PORTS))
    assert devices["xdp"] == ["xcmp.follow", "inp", "xcmp.peak", "xcmp.peak"]
    assert devices["xdcascode"] == ["vdd", "vdd", "xcmp.follow", "xcmp.follow"]
    assert devices["xcpeak"] == ["xcmp.peak", "0"]


def test_cell_devices_join_continuations_and_skip_comments():
    text = ".subckt cell a b\n* note\nxm1 a b\n+ b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ why\nr1 a b 1k\n.ends cell\n"
    assert amp_bench.cell_devices(text, "cell", {"a": "a", "b": "0"}) == [("xm1", ["a", "0", "0", "0"])]


@pytest.mark.parametrize("text", [
    ".subckt cell a b\nxm1 a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n",       # three terminals on a fet
    ".subckt cell a b\nxm1 a b b b sky130_fd_pr__diode w=1\n.ends cell\n",                # unknown device
    ".subckt cell a c\nxm1 a c c c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n",     # pins differ
    ".subckt other a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends other\n",   # no such cell
])
def test_bad_cell_fails(text):
    with pytest.raises(MeasureError):
        amp_bench.cell_devices(text, "cell", {"a": "a", "b": "0"})


def test_worst_terminal_voltage_known():
    devices = [("xa", ["n1", "n2", "0", "0"]), ("xb", ["n2", "n3"])]
    waves = {"n1": np.array([1.0, 1.89, 1.2]), "n2": np.array([-0.15, 0.05, 0.1]), "n3": np.array([1.0, 1.5, 1.2])}
    volts, device, nets = amp_bench.worst_terminal_voltage(waves, devices)
    assert volts == pytest.approx(1.89)
    assert device == "xa" and nets == ("n1", "0")
    volts, device, nets = amp_bench.worst_terminal_voltage(waves, devices[::-1])
    assert volts == pytest.approx(1.89) and device == "xa"
    waves["n3"] = np.array([1.0, 2.1, 1.2])
    volts, device, nets = amp_bench.worst_terminal_voltage(waves, devices)
    assert volts == pytest.approx(2.05) and device == "xb" and nets == ("n2", "n3")


def test_worst_terminal_voltage_sees_a_negative_trough():
    volts, _, _ = amp_bench.worst_terminal_voltage({"g": np.array([0.8, -0.2]), "d": np.array([1.8, 1.8])},
                                                   [("xm", ["d", "g", "0", "0"])])
    assert volts == pytest.approx(2.0)


def test_unrecorded_net_fails():
    with pytest.raises(MeasureError):
        amp_bench.worst_terminal_voltage({"a": np.array([1.0])}, [("xm", ["a", "b"])])


def test_corner_header_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    text = amp_bench.corner_header(header, 1.89, -40)
    assert ".temp -40" in text and ".temp 27" not in text
    assert ".param vdd=1.89" in text and ".param vdd=1.8\n" not in text
    assert ".include models.spice" in text
    assert ".temp 27" in amp_bench.corner_header(header, 1.89)


def test_missing_header_fails(tmp_path):
    with pytest.raises(amp_bench.AmpError):
        amp_bench.corner_header(tmp_path / "none.spice", 1.8)
