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
