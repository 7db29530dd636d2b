import math

import numpy as np
import pytest

from model import loop
from model.loop import LoopError
from model.measure import MeasureError

CASES = __file__.rsplit("/", 1)[0] + "/cases"
T_VCO = 1 / 3.2e9


# PORTS

def test_ports_with_continuation():
    text = open(f"{CASES}/loop_ports.spice").read()
    ports = loop.subckt_ports(text, "amp_cmp")
    assert ports[:6] == ["vdd", "vss", "inp", "inn", "ib_cmp", "strobe"]
    assert ports[-1] == "ok" and len(ports) == 14


def test_ports_drop_parameters():
    text = open(f"{CASES}/loop_ports.spice").read()
    assert loop.subckt_ports(text, "montail_stand_in") == ["vdd", "vss", "ref", "fb_clk"]


def test_missing_subckt_fails():
    with pytest.raises(LoopError):
        loop.subckt_ports(open(f"{CASES}/loop_ports.spice").read(), "vco")


def test_instance_maps_named_ports():
    line = loop.instance_line("xamp", "amp_cmp", ["vdd", "vss", "inp", "ok"], {"inp": "tankp", "ok": "amp_ok"})
    assert line == "xamp vdd 0 tankp amp_ok amp_cmp"


def test_instance_with_unknown_port_fails():
    with pytest.raises(LoopError):
        loop.instance_line("xamp", "amp_cmp", ["vdd", "vss"], {"level6": "amp_level6"})


# CYCLE COUNT

def tank_and_feedback(counts, start=1e-9):
    """Tank edges every VCO period, and a feedback edge after each group of counts, 50 ps after its last edge."""
    tank = start + np.arange(sum(counts) + 40) * T_VCO
    fb, index = [tank[3] + 50e-12], 3
    for count in counts:
        index += count
        fb.append(tank[index] + 50e-12)
    return tank, np.array(fb)


def test_counts_known():
    tank, fb = tank_and_feedback([32] * 10)
    assert list(loop.cycle_counts(tank, fb)) == [32] * 10
    assert loop.count_error(loop.cycle_counts(tank, fb)) == 0


@pytest.mark.parametrize("counts, error", [([32, 31, 32, 34], 2), ([34, 32, 31, 32], 2), ([16] * 4, 16)])
def test_count_error_worst_in_either_order(counts, error):
    tank, fb = tank_and_feedback(counts)
    assert list(loop.cycle_counts(tank, fb)) == counts
    assert loop.count_error(loop.cycle_counts(tank, fb)) == error


def test_counts_without_tank_fail():
    _, fb = tank_and_feedback([32] * 3)
    with pytest.raises(MeasureError):
        loop.cycle_counts([], fb)
    with pytest.raises(MeasureError):
        loop.cycle_counts(np.arange(10) * T_VCO, fb)
    with pytest.raises(MeasureError):
        loop.cycle_counts(np.arange(1000) * T_VCO, fb[:1])
    with pytest.raises(MeasureError):
        loop.count_error([])


# CORRECTION

def settling(first, cycles=12, decay=0.85):
    return first * decay ** np.arange(cycles)


@pytest.mark.parametrize("first, moved", [(100e-12, 2e-3), (-100e-12, -2e-3)])
def test_correction_of_either_sign(first, moved):
    means = 1.0 + np.linspace(0, moved, 12)
    assert loop.corrects(settling(first), means)


@pytest.mark.parametrize("first, moved", [(100e-12, -2e-3), (-100e-12, 2e-3)])
def test_wrong_direction_fails(first, moved):
    means = 1.0 + np.linspace(0, moved, 12)
    assert not loop.corrects(settling(first), means)


def test_growing_error_fails():
    means = 1.0 + np.linspace(0, 2e-3, 12)
    assert not loop.corrects(settling(100e-12, decay=1.05), means)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError):
        loop.corrects(settling(100e-12, cycles=8), np.ones(8))
    with pytest.raises(MeasureError):
        loop.corrects(np.zeros(12), np.ones(12))


def test_period_means_remove_ripple():
    time = np.arange(0, 50e-9, 1e-12)
    value = 0.9 + 0.01 * time / 50e-9 + 0.03 * np.sin(2 * math.pi * 6.4e9 * time)
    means = loop.period_means(time, value, [0, 10e-9, 20e-9, 30e-9])
    assert means == pytest.approx([0.901, 0.903, 0.905], abs=1e-5)
    with pytest.raises(MeasureError):
        loop.period_means(time, value, [0, 60e-9])


# STEP RESPONSE AND MODEL GAP

@pytest.mark.parametrize("size", [100e-12, -60e-12])
def test_step_response_is_a_share_of_the_first_error(size):
    shape = 0.8 ** np.arange(30)
    found, step = loop.step_response(size * shape)
    assert step == pytest.approx(size)
    assert len(found) == 25
    assert found == pytest.approx(shape[:25])


def test_step_response_keeps_what_the_run_adds():
    shape = 0.8 ** np.arange(25)
    found, _ = loop.step_response(100e-12 * shape + 5e-12)
    assert found[-1] == pytest.approx((100e-12 * shape[-1] + 5e-12) / 105e-12)


def test_step_response_needs_a_full_run_and_a_step():
    with pytest.raises(MeasureError):
        loop.step_response(np.full(10, 100e-12))
    with pytest.raises(MeasureError):
        loop.step_response(np.zeros(25))


@pytest.mark.parametrize("order", [1, -1])
def test_model_gap_takes_the_worst(order):
    measured = np.array([100, 60, 30, 10])[::order] * 1e-12
    modelled = np.array([100, 50, 30, 12])[::order] * 1e-12
    assert loop.model_gap(measured, modelled, 100e-12) == pytest.approx(10.0)
    assert loop.model_gap(measured, modelled, -50e-12) == pytest.approx(20.0)


def test_model_gap_needs_equal_lengths():
    with pytest.raises(MeasureError):
        loop.model_gap([1, 2], [1], 1.0)
    with pytest.raises(MeasureError):
        loop.model_gap([1], [1], 0.0)


# BLOCK MEASUREMENTS

@pytest.mark.parametrize("fast, branch, series", [(0.41e-12, 0.29e-12, 169e3), (0.29e-12, 0.41e-12, 40e3)])
def test_varactor_network_reproduces_the_load(fast, branch, series):
    net = loop.varactor_network(fast, branch, series)
    s = 2j * math.pi * np.logspace(5, 8, 13)
    gate = net["var_cmim"] * s + 1 / net["var_r"]
    load = s * net["var_c"] * gate / (s * net["var_c"] + gate)
    fitted = s * fast + s * branch / (1 + s * series * branch)
    assert load.real == pytest.approx(fitted.real, rel=1e-9)
    assert load.imag == pytest.approx(fitted.imag, rel=1e-9)


def test_varactor_network_without_a_branch():
    net = loop.varactor_network(0.41e-12, 0.0, 0.0)
    assert net["var_c"] == pytest.approx(0.41e-12) and net["var_r"] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        loop.varactor_network(0.0, 0.29e-12, 169e3)
    with pytest.raises(MeasureError):
        loop.varactor_network(0.41e-12, -0.29e-12, 169e3)


def square(delay, width, stop=30e-9, step=1e-12, rise=20e-12):
    time = np.arange(0, stop, step)
    value = np.clip((time - delay) / rise, 0, 1) - np.clip((time - delay - width) / rise, 0, 1)
    return time, 1.8 * value


def test_edge_time():
    time, value = square(5e-9, 200e-12)
    assert loop.edge_time(time, value, 0.18, 1.62, 1e-9) == pytest.approx(16e-12, abs=1e-13)
    _, slow = square(5e-9, 2e-9, rise=40e-12)
    assert loop.edge_time(time, slow, 0.18, 1.62, 1e-9) == pytest.approx(32e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        loop.edge_time(time, value, 0.18, 1.62, 6e-9)


def test_first_edge_needs_a_period_before_it():
    edges = np.array([3.2e-9, 10.4e-9, 20.4e-9, 30.4e-9])
    assert loop.first_edge(edges) == pytest.approx(20.4e-9)
    assert loop.first_edge(edges[[0, 2, 3]]) == pytest.approx(30.4e-9)
    with pytest.raises(MeasureError):
        loop.first_edge(edges[:3][[0, 2]])


def test_placement_leads_in_behind_feedback():
    enable_at, edges = loop.placement(20.4e-9, -100e-12)
    assert edges == pytest.approx([10.9e-9, 20.3e-9])
    assert enable_at == pytest.approx(12.9e-9)


def test_placement_enables_the_pump_before_the_releasing_fall():
    # The priming edge's falling edge releases the PFD, so it must come after the enable and well before the next
    # compared feedback edge.
    first = 20.4e-9
    enable_at, edges = loop.placement(first, 100e-12)
    release = edges[0] + loop.T_REF / 2
    assert edges[0] < enable_at < release - 2e-9
    assert release < first - 4e-9


def test_mean_supply_of_a_delivering_source():
    # The source delivers 2 mA, which ngspice writes as -2 mA through it.
    time = np.linspace(0, 40e-9, 4001)
    assert loop.mean_supply(time, np.full_like(time, -2e-3), 0.0, 40e-9) == pytest.approx(2e-3, rel=1e-9)


def test_mean_supply_takes_only_its_window():
    # -1 mA over the first half and -3 mA over the second: each half reads its own, in either order.
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 20e-9, -1e-3, -3e-3)
    assert loop.mean_supply(time, current, 0.0, 19.99e-9) == pytest.approx(1e-3, rel=1e-6)
    assert loop.mean_supply(time, current, 20.01e-9, 40e-9) == pytest.approx(3e-3, rel=1e-6)
    assert loop.mean_supply(time, current[::-1], 20.01e-9, 40e-9) == pytest.approx(1e-3, rel=1e-6)


def test_mean_supply_needs_the_whole_window():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(LoopError):
        loop.mean_supply(time, np.full_like(time, -2e-3), 0.0, 40e-9)
    with pytest.raises(LoopError):
        loop.mean_supply(time, np.full_like(time, -2e-3), 50e-9, 60e-9)


def test_half_difference_cancels_a_shared_drift():
    shape = np.exp(-np.arange(25) / 6.0)
    drift = np.linspace(-1e-12, 16e-12, 25)
    plus, minus = 100e-12 * shape + drift, -100e-12 * shape + drift
    assert loop.half_difference(plus, minus) == pytest.approx(100e-12 * shape, rel=1e-9)


def test_half_difference_of_unequal_steps_is_their_mean():
    shape = np.ones(25)
    assert loop.half_difference(120e-12 * shape, -80e-12 * shape)[0] == pytest.approx(100e-12)
    assert loop.half_difference(80e-12 * shape, -120e-12 * shape)[0] == pytest.approx(100e-12)


def test_half_difference_with_swapped_runs_fails():
    shape = np.ones(25)
    with pytest.raises(MeasureError):
        loop.half_difference(-100e-12 * shape, 100e-12 * shape)


@pytest.mark.parametrize("lengths", [(24, 25), (25, 10), (0, 25)])
def test_half_difference_needs_25_errors_from_each_run(lengths):
    with pytest.raises(MeasureError):
        loop.half_difference(np.ones(lengths[0]) * 1e-10, -np.ones(lengths[1]) * 1e-10)


# SETTLING

def test_settled_figures_known():
    errors = np.concatenate([np.full(20, 30e-12), np.full(20, 30e-12), [10e-12] * 19 + [-40e-12]])
    figures = loop.settled_figures(errors)
    assert figures["phase_error"] == pytest.approx(40e-12)
    assert figures["static_error"] == pytest.approx((19 * 10e-12 - 40e-12) / 20)
    assert figures["drift"] == pytest.approx(30e-12 - 7.5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_a_magnitude_of_either_sign(sign):
    errors = np.concatenate([np.zeros(10), np.full(20, sign * 12e-12), np.full(20, sign * 4e-12)])
    figures = loop.settled_figures(errors)
    assert figures["drift"] == pytest.approx(8e-12)
    assert figures["static_error"] == pytest.approx(sign * 4e-12)
    assert figures["phase_error"] == pytest.approx(4e-12)


def test_drift_doubles_with_twice_the_change():
    base = np.concatenate([np.full(20, 5e-12), np.full(20, 3e-12)])
    double = np.concatenate([np.full(20, 5e-12), np.full(20, 1e-12)])
    assert loop.settled_figures(double)["drift"] == pytest.approx(2 * loop.settled_figures(base)["drift"])


def test_settled_figures_judge_only_the_end():
    start = np.concatenate([[500e-12, -300e-12], np.zeros(40)])
    figures = loop.settled_figures(start)
    assert figures == {"phase_error": 0.0, "static_error": 0.0, "drift": 0.0}


@pytest.mark.parametrize("errors", [np.zeros(39), np.concatenate([np.zeros(39), [np.nan]]), np.zeros((20, 2))])
def test_short_or_garbled_errors_fail(errors):
    with pytest.raises(MeasureError):
        loop.settled_figures(errors)


# NGSPICE RUNS

def stub_bench(tmp_path):
    bench = loop.Bench.__new__(loop.Bench)
    bench.folder, bench.cpu, bench.runs, bench.reruns, bench.running = tmp_path, 0.0, 0, 0, {}
    return bench


def test_a_cosh_overflow_reruns_without_klu(tmp_path, fake_ngspice):
    fake_ngspice('if grep -q "options klu" deck.sp; then echo "Error: 4952.7 out of range for cosh"; exit 1; fi\n')
    bench = stub_bench(tmp_path)
    bench.finish(bench.start("prerun_v818", "* deck\n.options klu\n.end\n"))
    assert bench.reruns == 1 and bench.runs == 2
    assert ".options klu" not in (tmp_path / "prerun_v818" / "deck.sp").read_text()


def test_a_rerun_that_fails_again_fails(tmp_path, fake_ngspice):
    fake_ngspice('echo "Error: 4952.7 out of range for cosh"; exit 1\n')
    bench = stub_bench(tmp_path)
    with pytest.raises(loop.LoopError):
        bench.finish(bench.start("prerun_v818", "* deck\n.options klu\n.end\n"))
    assert bench.reruns == 1


def test_other_failures_are_not_rerun(tmp_path, fake_ngspice):
    fake_ngspice('echo "Error: Timestep too small"; exit 1\n')
    bench = stub_bench(tmp_path)
    with pytest.raises(loop.LoopError):
        bench.finish(bench.start("prerun_v818", "* deck\n.options klu\n.end\n"))
    assert bench.reruns == 0 and bench.runs == 1


def test_a_failed_bench_ends_its_running_jobs(tmp_path, fake_ngspice):
    fake_ngspice("sleep 30\n")
    bench = stub_bench(tmp_path)
    name, folder, process, log = bench.start("step_plus", "* deck\n.end\n")
    assert process.poll() is None
    bench.stop()
    log.close()
    assert process.returncode is not None and bench.running == {}


# START

def test_the_kick_is_a_pulse_across_the_tank():
    line = loop.kick_source("x1.tankp", "x1.tankn")
    words = line.split()
    assert words[:3] == ["ikick", "x1.tankp", "x1.tankn"]
    assert line.endswith(f"pulse(0 {loop.KICK_CURRENT} {loop.KICK_DELAY:.3e} 20p 20p {loop.KICK_WIDTH:.3e})")


def test_step_runs_start_in_lock_with_steps_of_each_sign(tmp_path):
    bench = stub_bench(tmp_path)
    decks, started = [], []
    bench.deck = lambda band, vctrl, stop, reference, enable_at, saves: decks.append((stop, reference, enable_at)) or "deck"
    bench.start = lambda name, text: started.append(name) or (name,)
    first = 40e-9
    jobs, enable_at = loop.start_steps(bench, 16, {"first": first, "vctrl": 0.9})
    assert started == ["step_plus", "step_minus"] and len(jobs) == 2
    assert enable_at == pytest.approx(first - 7.5e-9)
    (plus_stop, plus_ref, _), (minus_stop, minus_ref, _) = decks
    # The plus step moves the reference 100 ps early, the minus step 100 ps late.
    assert plus_ref[1] == pytest.approx(first - 100e-12) and minus_ref[1] == pytest.approx(first + 100e-12)
    assert plus_stop == minus_stop == pytest.approx(first + (loop.MODEL_CYCLES - 1 + 0.3) * 10e-9)
