import math

import numpy as np
import pytest

from model import isf, measure
from model.isf import IsfError

CASES = __file__.rsplit("/", 1)[0] + "/cases"
F0 = 3.2e9


def swing(a2n=0.0, a2p=0.0, delta_n=0.0, delta_p=0.0):
    return isf.Swing(f0=F0, a1=1.5, a2n=a2n, a2p=a2p, delta_n=delta_n, delta_p=delta_p,
                     c1=1.25e-12, c2n=1.0e-12, c2p=0.8e-12, vcm=0.76, vn=0.0, vp=1.5)


def oscillation(stop=20e-9, step=3e-12, jumps=(), relax=0.0, tau=1e-9, offset=0.0):
    """Differential tank voltage with phase steps (time, size in rad) that relax by the share `relax`."""
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    for when, size in jumps:
        after = time >= when
        phase[after] += size * (1 - relax * (1 - np.exp(-(time[after] - when) / tau)))
    return time, 1.4 * np.sin(2 * math.pi * F0 * time + phase + offset)


def edges(time, value):
    return {"rise": measure.crossings(time, value, 0.0, "rise"), "fall": measure.crossings(time, value, 0.0, "fall")}


# ANALYTIC FUNCTIONS

def test_tank_without_tail_swing_is_cosine():
    phi = np.linspace(0, 2 * math.pi, 9)
    assert np.allclose(isf.tank(swing(), phi), np.cos(phi))


def test_denominator_of_eq_12():
    case = swing(a2n=0.3, a2p=0.15)
    expected = 1 + 4 * (1.0 / 1.25) * (0.3 / 1.5) ** 2 + 4 * (0.8 / 1.25) * (0.15 / 1.5) ** 2
    assert case.denominator == pytest.approx(expected)
    assert isf.tank(case, 0.0) == pytest.approx(1 / expected)


def test_tail_terms_follow_their_node_phase():
    case = swing(a2n=0.3, a2p=0.15)
    peak = 2 * math.sqrt(2) * 0.3 / 1.5 / case.denominator
    assert isf.tail_n(case, math.pi / 4) == pytest.approx(peak)
    # The PMOS node swings opposite to the NMOS one, so its term has the other sign.
    assert isf.tail_p(case, math.pi / 4) == pytest.approx(-2 * math.sqrt(2) * 0.15 / 1.5 / case.denominator)
    moved = swing(a2n=0.3, delta_n=0.4)
    assert isf.tail_n(moved, math.pi / 4 + 0.2) == pytest.approx(2 * math.sqrt(2) * 0.3 / 1.5 / moved.denominator)


def test_device_terms_of_eq_16_and_17():
    case = swing()
    assert isf.nmos(case, 0.0) == pytest.approx(0.5)
    assert isf.pmos(case, 0.0) == pytest.approx(-0.5)
    phi = np.linspace(0, 2 * math.pi, 13)
    tail = swing(a2n=0.2, a2p=0.1)
    assert np.allclose(isf.device("n", "outp")(tail, phi), isf.nmos(tail, phi + math.pi))
    assert np.allclose(isf.device("n", "outn")(tail, phi), isf.nmos(tail, phi))
    assert np.allclose(isf.device("p", "outn")(tail, phi), isf.pmos(tail, phi + math.pi))


def test_complete_tail_term_shares_charge_with_the_tank():
    case = swing()
    # No tail swing: only the sharing term of (6) is left, -C1 A1 sin(phi) cos(phi) / (2 (vcm - vn) (2 C1 + C2)).
    phi = math.pi / 4
    expected = -1.25e-12 * 1.5 * math.sin(phi) * math.cos(phi) / (2 * 0.76 * (2 * 1.25e-12 + 1.0e-12))
    assert isf.tail_n_full(case, phi) == pytest.approx(expected)
    assert isf.tail_p_full(case, phi) > 0


def test_smeared_keeps_a_slow_function():
    case = swing()
    phi = np.linspace(0, 2 * math.pi, 7)
    assert np.allclose(isf.smeared(isf.tank, case, phi, 0.01), np.cos(phi), atol=1e-4)
    # A Gaussian of sigma s scales the fundamental by exp(-s^2 / 2).
    assert isf.smeared(isf.tank, case, 0.0, 0.3) == pytest.approx(math.exp(-0.045), rel=2e-3)


# WAVEFORMS

def test_phase_at_known_times():
    time, value = oscillation(offset=-0.5)
    rising = isf.zero_crossings(time, value)
    quarter = rising[3] + 0.25 / F0
    assert isf.phase_at(rising, [quarter])[0] == pytest.approx(math.pi / 2, abs=2e-3)
    with pytest.raises(IsfError):
        isf.phase_at(rising, [rising[-1] + 1e-12])


def test_too_few_crossings_fail():
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(IsfError):
        isf.zero_crossings(time, np.sin(2 * math.pi * 1e9 * time))


def test_harmonics_amplitude_and_phase():
    time = np.sort(np.concatenate([np.arange(0, 10e-9, 2.9e-12), np.arange(1e-9, 9e-9, 4.3e-12)]))
    phi = 2 * math.pi * F0 * time
    value = 0.3 + 1.2 * np.sin(phi) + 0.05 * np.cos(2 * phi + 0.7)
    rising = isf.zero_crossings(time, np.sin(phi))
    first = isf.harmonic(time, value, rising, 1)
    second = isf.harmonic(time, value, rising, 2)
    assert abs(first) == pytest.approx(1.2, rel=2e-3)
    assert np.angle(first) == pytest.approx(-math.pi / 2, abs=5e-3)
    assert abs(second) == pytest.approx(0.05, rel=1e-2)
    assert np.angle(second) == pytest.approx(0.7, abs=2e-2)
    assert isf.harmonic(time, value, rising, 0).real / 2 == pytest.approx(0.3, abs=2e-3)


def test_harmonic_needs_a_cycle():
    time = np.linspace(0, 1e-9, 500)
    with pytest.raises(IsfError):
        isf.harmonic(time, np.sin(time), [0.2e-9], 1)


# KICKS

@pytest.mark.parametrize("size", [4e-3, -3e-3])
def test_kick_step_size_and_sign(size):
    kicks = [6e-9, 9e-9]
    reference = edges(*oscillation())
    kicked = edges(*oscillation(jumps=[(kicks[0], size), (kicks[1], -2 * size)], relax=0.15))
    times, shifts, rising = isf.crossing_shifts(reference, kicked)
    steps, before = isf.kick_steps(times, shifts, rising, kicks, 20e-12, 0.65e-9, 0.85e-9)
    assert steps[0] == pytest.approx(size, rel=0.03)
    assert steps[1] == pytest.approx(-2 * size, rel=0.03)
    assert before[0] == pytest.approx(0.0, abs=1e-6)
    assert before[1] == pytest.approx(size * (1 - 0.15 * (1 - math.exp(-3))), rel=0.05)


def test_a_lag_reads_negative():
    reference = edges(*oscillation())
    kicked = edges(*oscillation(offset=-0.01))
    times, shifts, rising = isf.crossing_shifts(reference, kicked)
    assert np.allclose(shifts, -0.01, atol=1e-4)


def test_too_large_a_kick_fails():
    reference = edges(*oscillation())
    kicked = edges(*oscillation(jumps=[(5e-9, 2.0)]))
    with pytest.raises(IsfError):
        isf.crossing_shifts(reference, kicked)


def test_kicks_too_close_or_unseen_fail():
    reference = edges(*oscillation())
    times, shifts, rising = isf.crossing_shifts(reference, reference)
    with pytest.raises(IsfError):
        isf.kick_steps(times, shifts, rising, [6e-9, 6.3e-9], 20e-12, 0.65e-9, 0.85e-9)
    with pytest.raises(IsfError):
        isf.kick_steps(times, shifts, rising, [19.9e-9], 20e-12, 0.65e-9, 0.85e-9)
    with pytest.raises(IsfError):
        isf.kick_steps(times, shifts[:-1], rising, [6e-9], 20e-12, 0.65e-9, 0.85e-9)


# FIGURES

def test_rms_error_db_known_answers():
    model = np.cos(np.linspace(0, 2 * math.pi, 20, endpoint=False))
    assert isf.rms_error_db(model, model) == pytest.approx(0.0)
    assert isf.rms_error_db(2 * model, model) == pytest.approx(20 * math.log10(2))
    assert isf.rms_error_db(-model, model) == pytest.approx(20 * math.log10(3))
    assert isf.rms_error_db(0.5 * model, model) == pytest.approx(20 * math.log10(1.5))


def test_rms_error_db_bad_input_fails():
    with pytest.raises(IsfError):
        isf.rms_error_db([1, 2, 3], [1, 2])
    with pytest.raises(IsfError):
        isf.rms_error_db([1, 2, float("nan")], [1, 2, 3])
    with pytest.raises(IsfError):
        isf.rms_error_db([1, 2, 3], [0, 0, 0])


@pytest.mark.parametrize("figures", [{"xmn1": 1.2, "xmp2": 2.5}, {"xmp2": 2.5, "xmn1": 1.2}])
def test_worst_in_either_order(figures):
    assert isf.worst(figures) == ("xmp2", 2.5)


def test_worst_bad_input_fails():
    with pytest.raises(IsfError):
        isf.worst({})
    with pytest.raises(IsfError):
        isf.worst({"tail_n": float("nan"), "tail_p": 1.0})


def test_phase_noise_of_a_white_source():
    phi = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    density = 4 * isf.BOLTZMANN * 300 / 400
    level = isf.noise_to_phase_noise(np.cos(phi), density, 2e-12, [1e6])
    expected = 10 * math.log10(0.5 * density / (2 * (2e-12) ** 2 * (2 * math.pi * 1e6) ** 2))
    assert level[0] == pytest.approx(expected)
    assert isf.noise_to_phase_noise(np.cos(phi), 2 * density, 2e-12, [1e6])[0] - level[0] == pytest.approx(3.0103, abs=1e-3)
    assert isf.noise_to_phase_noise(np.cos(phi), density, 2e-12, [1e7])[0] - level[0] == pytest.approx(-20.0)
    with pytest.raises(IsfError):
        isf.noise_to_phase_noise(np.cos(phi), -density, 2e-12, [1e6])


def test_power_sum():
    assert isf.power_sum_db([np.array([-130.0]), np.array([-130.0])])[0] == pytest.approx(-126.9897, abs=1e-3)


# FILES

def test_read_noise():
    found = isf.read_noise(open(f"{CASES}/isf_noise.log").read(), ["tank", "tail_n", "xmn1"], {"xmn1": 3})
    assert found["tank"][0] == pytest.approx(6.47287e-12)
    assert list(found["xmn1"]) == pytest.approx([1.05887e-11, 4.39995e-12, 2.0e-12])


def test_read_noise_missing_or_garbled_fails():
    text = open(f"{CASES}/isf_noise.log").read()
    with pytest.raises(IsfError):
        isf.read_noise(text, ["tank", "tail_p"], {})
    with pytest.raises(IsfError):
        isf.read_noise(text, ["xmn1"], {"xmn1": 4})
    with pytest.raises(IsfError):
        isf.read_noise(open(f"{CASES}/isf_noise_garbled.log").read(), ["tank", "tail_n"], {})


def test_read_subckts():
    cells = isf.read_subckts(f"{CASES}/isf_cells.spice")
    assert cells["vco"][0] == ["vdd", "vss", "vctrl", "ib_vco", "band0", "band1", "fallback", "outp", "outn"]
    nodes, cell = isf.instance_nodes(cells["vco"][1][0], cells)
    assert cell == "vco_core" and nodes[-3:] == ["ns", "ps", "vt"]
    assert [words[0] for words in cells["coil_main"][1]] == ["l1", "r1"]
    assert isf.spice_number("2n") == pytest.approx(2e-9)
    assert isf.spice_number("1.5meg") == pytest.approx(1.5e6)


def test_missing_netlist_fails():
    with pytest.raises(IsfError):
        isf.read_subckts(f"{CASES}/isf_no_such.spice")
    with pytest.raises(IsfError):
        isf.spice_number("abc")


# NOISE SOURCES

PHASES = np.linspace(0, 2 * math.pi, 32, endpoint=False)


def test_low_density_takes_the_dc_term():
    gamma = 0.5 + np.cos(PHASES)
    density = 1e-22
    offsets = [1e5, 1e6]
    base = isf.noise_to_phase_noise(gamma, density, 2e-12, offsets)
    same = isf.noise_to_phase_noise(gamma, density, 2e-12, offsets, np.full((32, 2), density))
    assert np.allclose(same, base)
    # Four times the density near dc adds three times the dc term (0.25) to mean(gamma^2) = 0.75.
    louder = isf.noise_to_phase_noise(gamma, density, 2e-12, offsets, np.full((32, 2), 4 * density))
    assert louder[0] - base[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    with pytest.raises(IsfError):
        isf.noise_to_phase_noise(gamma, density, 2e-12, offsets, np.full((32, 3), density))


def test_flicker_through_the_dc_term():
    offsets = np.array([1e4, 1e5, 1e6])
    flicker = np.outer(np.ones(32), 1e-18 / offsets)
    level = isf.flicker_to_phase_noise(np.full(32, 0.3), flicker, 2e-12, offsets)
    expected = 10 * np.log10(0.09 * 1e-18 / offsets / (2 * (2e-12) ** 2 * (2 * math.pi * offsets) ** 2))
    assert np.allclose(level, expected)
    assert level[0] - level[1] == pytest.approx(30.0)
    # A cosine ISF with a steady noise has no dc term, but a noise that grows with the ISF has one.
    assert np.all(isf.flicker_to_phase_noise(np.cos(PHASES), flicker, 2e-12, offsets) < level - 200)
    modulated = np.outer((1 + np.cos(PHASES)) ** 2, 1e-18 / offsets)
    level = isf.flicker_to_phase_noise(np.cos(PHASES), modulated, 2e-12, offsets)
    assert np.allclose(level, 10 * np.log10(0.25 * 1e-18 / offsets / (2 * (2e-12) ** 2 * (2 * math.pi * offsets) ** 2)))


def test_flicker_bad_spectrum_fails():
    with pytest.raises(IsfError):
        isf.flicker_to_phase_noise(np.cos(PHASES), np.ones((31, 3)), 2e-12, [1e4, 1e5, 1e6])
    with pytest.raises(IsfError):
        isf.flicker_to_phase_noise(np.cos(PHASES), -np.ones((32, 3)), 2e-12, [1e4, 1e5, 1e6])


@pytest.mark.parametrize("corner", [3e5, 2e3, 4e8])
def test_crossover_of_a_1_over_f_level(corner):
    offsets = isf.OFFSETS
    flat = np.full(offsets.size, -140.0)
    assert isf.crossover(offsets, flat + 10 * np.log10(corner / offsets), flat) == pytest.approx(corner, rel=1e-6)


def test_crossover_without_convergence_fails():
    offsets = isf.OFFSETS
    with pytest.raises(IsfError):
        isf.crossover(offsets, np.full(offsets.size, -130.0), np.full(offsets.size, -140.0))
    with pytest.raises(IsfError):
        isf.crossover(offsets, -150 + 10 * np.log10(offsets), np.full(offsets.size, -140.0))
    with pytest.raises(IsfError):
        isf.crossover(offsets[:-1], np.zeros(offsets.size), np.zeros(offsets.size))


def test_nyquist_density():
    assert isf.nyquist(1 / complex(100, 0), 300.0) == pytest.approx(4 * isf.BOLTZMANN * 300 / 100)
    assert isf.nyquist(complex(2e-3, 5e-2), 150.0) == pytest.approx(2 * isf.BOLTZMANN * 150 * 4e-3)
    with pytest.raises(IsfError):
        isf.nyquist(complex(-1e-3, 0), 300.0)


def test_figure_of_merit_known_answers():
    assert isf.figure_of_merit(-120.0, 3.2e9, 1e6, 10e-3) == pytest.approx(120 + 20 * math.log10(3200) - 10)
    assert isf.figure_of_merit(-120.0, 3.2e9, 1e6, 5e-3) - isf.figure_of_merit(-120.0, 3.2e9, 1e6, 10e-3) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(IsfError):
        isf.figure_of_merit(-120.0, 3.2e9, 1e6, 0.0)


def test_fom_limit_of_eq_1():
    # 173.8 dBc/Hz + 10 log(2 Q^2) at 300 K.
    assert isf.fom_limit(10, 300.0) == pytest.approx(173.8 + 10 * math.log10(200), abs=0.05)
    assert isf.fom_limit(20, 300.0) - isf.fom_limit(10, 300.0) == pytest.approx(6.0206, abs=1e-4)
    assert isf.fom_limit(10, 600.0) - isf.fom_limit(10, 300.0) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(IsfError):
        isf.fom_limit(0, 300.0)


# NOISE FILES

def test_read_parts_by_group():
    parts = isf.read_parts(f"{CASES}/isf_parts.data", [1e4, 1e5, 1e6])
    assert len(parts) == 5
    white, flicker = isf.part_sums(parts, "mirror")
    assert white == pytest.approx([9e-24] * 3)
    assert flicker == pytest.approx([16e-24, 1.6e-24, 0.16e-24])
    white, flicker = isf.part_sums(parts, "bias")
    assert white == pytest.approx([1e-24] * 3)
    assert flicker == pytest.approx([4e-24, 0.4e-24, 0.04e-24])
    white, flicker = isf.part_sums(parts)
    assert white == pytest.approx([35e-24] * 3)
    with pytest.raises(IsfError):
        isf.part_sums(parts, "tail")


def test_read_parts_bad_input_fails():
    with pytest.raises(IsfError):
        isf.read_parts(f"{CASES}/isf_parts_short.data", [1e4, 1e5, 1e6])
    with pytest.raises(IsfError):
        isf.read_parts(f"{CASES}/isf_parts_garbled.data", [1e4, 1e5, 1e6])
    with pytest.raises(IsfError):
        isf.read_parts(f"{CASES}/isf_parts.data", [1e4, 1e5, 2e6])
    with pytest.raises(IsfError):
        isf.read_parts(f"{CASES}/isf_no_such.data", [1e4, 1e5, 1e6])


def test_read_temperature():
    assert isf.read_temperature(f"{CASES}/isf_header.spice") == pytest.approx(378.15)
    with pytest.raises(IsfError):
        isf.read_temperature(f"{CASES}/isf_header_no_temp.spice")


def test_read_op():
    log = "noise_result tank 0 1e-12\nop_result supply -4.0045e-03\n"
    assert isf.read_op(log, "supply") == pytest.approx(-4.0045e-3)
    with pytest.raises(IsfError):
        isf.read_op(log, "mirror")
    with pytest.raises(IsfError):
        isf.read_op("op_result supply nan\n", "supply")


def test_supply_power_is_the_mean_over_cycles():
    time = np.arange(0, 10e-9, 2e-12)
    phase = 2 * math.pi * F0 * time
    rising = isf.zero_crossings(time, np.sin(phase))
    current = 4e-3 + 1e-3 * np.sin(2 * phase) + 0.5e-3 * np.cos(phase)
    waves = {f"i({isf.SUPPLY_METER})": (time, current)}
    assert isf.supply_power(waves, rising, 1.8, cycles=8) == pytest.approx(1.8 * 4e-3, rel=1e-3)
    with pytest.raises(IsfError):
        isf.supply_power({f"i({isf.SUPPLY_METER})": (time, -current)}, rising, 1.8, cycles=8)


# NOISE DECKS OF THE VCO

LEAF_CELLS = ["bias", "vco_core", "vco_bank", "vco_varactor", "tail_bank_n", "tail_bank_p", "amp_cmp", "quad_div", "cml2cmos"]


@pytest.fixture
def vco(tmp_path):
    root = isf.ROOT / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((root / f"{cell}.spice").read_text() + "\n" for cell in LEAF_CELLS))
    return isf.Oscillator(tmp_path / "header.spice", netlist, 1.8, "tail", 7, 3, 9)


def test_tank_sources_split_by_network(vco):
    groups = vco.tank_networks()
    assert {"coil", "bank", "varactor", "comparator", "divider"} <= set(groups)
    pair = {name for name, *_ in vco.pair()}
    for members in groups.values():
        assert all({"tankp", "tankn"} & set(element.vectors) and element.name not in pair for element in members)
    assert vco.load_groups() == [group for group in groups if groups[group][0].level == "deck"]


def test_supply_network_stops_at_the_tail_node(vco):
    side, taken, inside = vco.supply_network()
    kind, node, far = side
    assert node == vco.tail_node(kind)
    groups = {name: group for name, (group, _) in taken.items()}
    assert groups["xbias"] == "bias"
    assert any(group == "link" and element.tail[0].startswith("coil") and {node, far} <= set(element.vectors)
               for group, element in taken.values())
    for group, element in taken.values():
        nets = set(element.vectors)
        assert not nets & {"tankp", "tankn"}
        assert (node in nets) == (group == "link")
    assert any(group == "mirror" and far in element.vectors for group, element in taken.values())
    assert node not in inside and far in inside


def test_noise_decks_hold_every_net(vco):
    vectors = isf.noise_vectors(vco)
    assert vectors[-1] == f"i({isf.SUPPLY_METER})"
    phases = 2 * math.pi * np.arange(isf.BIAS_POINTS) / isf.BIAS_POINTS
    bias = {"phases": phases, "points": {vector: np.full(isf.BIAS_POINTS, 0.9) for vector in vectors},
            "dc": {vector: 0.9 for vector in vectors}, "tank_cm": 0.8}
    jobs = dict(isf.noise_decks(vco, swing(), bias, "noise"))
    assert set(jobs) == {"noise_networks", "noise_pair", "noise_supply"}
    assert jobs["noise_supply"].count("wrdata supply_") == 2 * isf.BIAS_POINTS
    assert jobs["noise_pair"].count("wrdata ") == 4 * isf.BIAS_POINTS
    for group in vco.tank_networks():
        assert f"echo ac_result {group} " in jobs["noise_networks"]
    del bias["dc"]["ib_cmp"]
    with pytest.raises(IsfError):
        isf.noise_decks(vco, swing(), bias, "noise")
