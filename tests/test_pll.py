import dataclasses
import math

import numpy as np
import pytest

from model import pll
from model.pll import Corner, ModelError, SampledLoop

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def second_order():
    """The typical loop with C2 and every delay made negligible, so it is the textbook type-2 loop."""
    return dataclasses.replace(Corner.typical(), c2=1e-18, f_ref=1e12, div_delay=0.0)


# CLOSED LOOP

def test_type_two_bandwidth_known():
    corner = second_order()
    natural = math.sqrt(corner.icp * corner.kvco / (corner.n * corner.c1))
    damping = natural * corner.r * corner.c1 / 2
    expected = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1)) / (2 * math.pi)
    bandwidth, peaking = pll.closed_loop(corner)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert 0 < peaking < 1.0


def test_bandwidth_follows_pump_current():
    low, _ = pll.closed_loop(Corner.typical())
    high, _ = pll.closed_loop(dataclasses.replace(Corner.typical(), icp_up=240e-6, icp_dn=240e-6))
    assert 1.6 < high / low < 2.4


def test_sampling_delay_adds_peaking():
    corner = dataclasses.replace(Corner.typical(), div_delay=0.0)
    _, fast = pll.closed_loop(dataclasses.replace(corner, f_ref=1e12))
    _, sampled = pll.closed_loop(corner)
    assert sampled > fast


def test_plan_loop():
    bandwidth, peaking = pll.closed_loop(Corner.typical())
    assert 1.7e6 < bandwidth < 2.4e6
    assert peaking < 1.2
    assert pll.crossover(Corner.typical()) == pytest.approx(1.444e6, rel=0.01)


# STEP RESPONSE

def test_first_correction_matches_hand_calculation():
    corner = Corner.typical()
    step = 100e-12
    response = pll.phase_step_response(corner, step, 3)
    assert response[0] == pytest.approx(step, rel=1e-3)

    # Charge of the wider up pulse, on C2 at first, settling into C1 through R over the next period.
    charge = corner.icp * step
    tau = corner.r * corner.c1 * corner.c2 / (corner.c1 + corner.c2)
    period = 1 / corner.f_ref
    transient = corner.c1 / (corner.c1 + corner.c2) * charge / corner.c2 * tau * (1 - math.exp(-period / tau))
    settled = charge / (corner.c1 + corner.c2) * period
    expected = corner.kvco * (transient + settled) / (corner.n * corner.f_ref)
    assert response[0] - response[1] == pytest.approx(expected, rel=0.1)


def test_step_response_sign_and_scale():
    corner = Corner.typical()
    late = pll.phase_step_response(corner, 100e-12, 40)
    early = pll.phase_step_response(corner, -100e-12, 40)
    double = pll.phase_step_response(corner, 200e-12, 40)
    assert late[0] > 0 and early[0] < 0
    assert np.all(np.diff(late[:10]) < 0)
    assert np.allclose(early, -late, atol=2e-12)
    assert np.allclose(double, 2 * late, atol=2e-12)
    assert abs(late[-1]) < 0.15 * late[0]


def test_mismatch_gives_static_error_of_its_sign():
    corner = dataclasses.replace(Corner.typical(), icp_up=126e-6, icp_dn=114e-6)
    band, vctrl = pll.lock_point(corner)
    loop = SampledLoop(corner, band, "tail", vctrl)
    for _ in range(600):
        result = loop.cycle(True, False)
    # Extra up charge in every reset pulse must be cancelled by a feedback edge that leads.
    expected = -(corner.icp_up - corner.icp_dn) * corner.t_reset / corner.icp_dn
    assert result["phase_s"] == pytest.approx(expected, rel=0.05)


# SAMPLED LOOP

def test_lock_from_a_frequency_error():
    corner = Corner.typical()
    band, vctrl = pll.lock_point(corner)
    loop = SampledLoop(corner, band, "tail", vctrl - 0.2, phase_s=2e-9)
    for _ in range(800):
        result = loop.cycle(True, False)
    assert result["near"]
    assert result["fb_edges"] == 1
    assert result["vctrl"] == pytest.approx(vctrl, abs=1e-3)
    assert result["f_vco"] == pytest.approx(corner.n * corner.f_ref, rel=1e-5)


def test_hold_and_pump_off():
    corner = Corner.typical()
    loop = SampledLoop(corner, 14, "tail", 1.2, phase_s=1e-9)
    result = loop.cycle(False, True)
    assert result["vctrl"] == pytest.approx(corner.vmid, abs=1e-9)
    loop = SampledLoop(corner, 14, "tail", 1.2, phase_s=1e-9)
    for _ in range(5):
        result = loop.cycle(False, False)
    assert result["vctrl"] == pytest.approx(1.2, abs=1e-9)
    # The PFD is held in reset, so both samples read low, as the transistor PFD's do.
    assert result["near"]
    assert not loop.up and not loop.dn


def test_fb_edges_count_an_offset_band():
    corner = Corner.typical()
    loop = SampledLoop(corner, 10, "tail", corner.vmid)
    counted = sum(loop.cycle(False, True)["fb_edges"] for _ in range(256))
    expected = 256 * corner.bands_tail[10] / (corner.n * corner.f_ref)
    assert abs(counted - expected) <= 1


def test_lost_reference_pulls_vctrl_down_and_drops_near():
    corner = Corner.typical()
    band, vctrl = pll.lock_point(corner)
    loop = SampledLoop(corner, band, "tail", vctrl)
    for _ in range(50):
        loop.cycle(True, False)
    result = loop.cycle(True, False, ref_present=False)
    assert result["vctrl"] < vctrl - 0.05
    assert not result["near"]


def test_pump_window_holds_vctrl():
    corner = Corner.typical()
    loop = SampledLoop(corner, 0, "tail", corner.vmid)
    for _ in range(200):
        result = loop.cycle(True, False)
    assert result["vctrl"] == pytest.approx(corner.vctrl_min, abs=1e-3)


# CORNER FILES

def test_json_round_trip(tmp_path):
    corner = Corner.typical()
    corner.to_json(tmp_path / "corner.json")
    assert Corner.from_json(tmp_path / "corner.json") == corner


def test_logic_case_reads():
    corner = Corner.from_json(f"{CASES}/model_corner.json")
    assert corner.name == "model_case" and len(corner.bands_fallback) == 32


@pytest.mark.parametrize("name", ["model_corner_garbled.json", "model_corner_short.json", "model_corner_unknown.json",
                                  "no_such_corner.json"])
def test_bad_corner_files_raise(name):
    with pytest.raises(ModelError):
        Corner.from_json(f"{CASES}/{name}")


def test_negative_current_raises():
    with pytest.raises(ModelError):
        dataclasses.replace(Corner.typical(), icp_dn=-1e-6)


# NOISE

def test_flat_noise_jitter_known():
    offsets = np.logspace(3, 9, 61)
    density = np.full_like(offsets, 1e-12)
    expected = math.sqrt(1e-12 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
    assert pll.rms_jitter(offsets, density, 3.2e9) == pytest.approx(expected, rel=0.01)


def test_short_noise_band_raises():
    with pytest.raises(ModelError):
        pll.rms_jitter(np.logspace(5, 9, 41), np.ones(41), 3.2e9)


def test_reference_profile():
    profile = pll.reference_profile(np.array([1e4, 1e5, 1e7]))
    assert profile[0] == pytest.approx(-135, abs=0.2)
    assert profile[2] == pytest.approx(-150, abs=0.1)
    assert profile[0] > profile[1] > profile[2]


def test_vco_noise_inside_the_band_is_suppressed():
    corner = Corner.typical()
    offsets = np.logspace(4, 8, 41)
    free = -100 - 20 * np.log10(offsets / 1e6)
    quiet = pll.jitter(corner, offsets, free, 27, (offsets, np.full_like(offsets, 1e-30)))
    alone = pll.rms_jitter(offsets, 2 * 10 ** (free / 10), corner.n * corner.f_ref)
    assert quiet["vco"] < 0.5 * alone
    assert quiet["pump"] < 1e-16


# VARACTOR BRANCH

def branched():
    return dataclasses.replace(Corner.typical(), c2=0.25e-12, c_var_fast=0.41e-12, c_var_branch=0.29e-12, r_var_branch=169e3)


def test_branch_load_limits():
    corner = branched()
    slow, _ = pll.shunt(corner, 2j * math.pi * 1e3)
    fast, _ = pll.shunt(corner, 2j * math.pi * 1e10)
    assert slow.imag / (2 * math.pi * 1e3) == pytest.approx(0.95e-12, rel=1e-3)
    assert fast.imag / (2 * math.pi * 1e10) == pytest.approx(0.66e-12, rel=1e-3)


def test_tuning_follows_vctrl_through_the_gate():
    corner = branched()
    network = pll.Filter(corner, 0.9)
    network.set(1.0)
    assert network.tuning == pytest.approx(0.9 + 0.1 * 0.41 / 0.70, rel=1e-6)
    network.state = network.held(1.0, 1e-6)[0]
    assert network.tuning == pytest.approx(1.0, abs=1e-6)


def test_branch_lowers_damping():
    plain = pll.phase_step_response(dataclasses.replace(branched(), c_var_branch=0.0, c_var_fast=0.0, r_var_branch=0.0,
                                                        c2=0.25e-12 + 0.59e-12), 100e-12, 60)
    slowed = pll.phase_step_response(branched(), 100e-12, 60)
    assert np.min(slowed) < np.min(plain) < 0
    _, plain_peaking = pll.closed_loop(dataclasses.replace(branched(), c_var_branch=0.0, c_var_fast=0.0, c2=0.84e-12))
    _, slowed_peaking = pll.closed_loop(branched())
    assert slowed_peaking > plain_peaking


def test_branch_without_resistor_raises():
    with pytest.raises(ModelError):
        dataclasses.replace(branched(), r_var_branch=0.0)


# LOCK POINT

@pytest.mark.parametrize("above, below", [(3.203e9, 3.190e9), (3.213e9, 3.198e9)])
def test_lock_point_takes_the_nearer_band(above, below):
    corner = Corner.typical()
    table = [3.6e9 - 13e6 * code for code in range(32)]
    table[14], table[15] = above, below
    corner = dataclasses.replace(corner, bands_tail=table)
    band, vctrl = pll.lock_point(corner)
    nearer = 14 if abs(above - 3.2e9) < abs(below - 3.2e9) else 15
    assert band == nearer
    assert corner.vmid + (3.2e9 - table[band]) / corner.kvco == pytest.approx(vctrl)


def test_lock_point_outside_the_window_raises():
    corner = dataclasses.replace(Corner.typical(), bands_tail=[2.5e9 - 1e6 * code for code in range(32)])
    with pytest.raises(ModelError):
        pll.lock_point(corner)


# PFD RELEASE

def locked_loop(corner=None):
    corner = corner or Corner.typical()
    band, vctrl = pll.lock_point(corner)
    loop = SampledLoop(corner, band, "tail", vctrl)
    for _ in range(300):
        loop.cycle(True, False)
    return loop


def test_pfd_ignores_edges_while_cp_en_is_low():
    loop = locked_loop()
    loop.phase_s = 2e-9
    before = loop.filter.vctrl
    for _ in range(3):
        result = loop.cycle(False, False)
        assert result["fb_edges"] == 1
        assert not loop.up and not loop.dn
    assert loop.filter.vctrl == pytest.approx(before, abs=1e-12)


def test_release_on_the_next_cycle_start_pairs_a_late_feedback_edge_with_its_own_reference():
    # Feedback 3 ns late at the return: the first released cycle must pump up (feedback late needs a faster
    # VCO), not read a 7 ns lead from the reference edge before.
    loop = locked_loop()
    for _ in range(5):
        loop.cycle(False, False)
    loop.phase_s = 3e-9
    before = loop.filter.vctrl
    result = loop.cycle(True, False)
    assert result["phase_s"] == pytest.approx(3e-9, abs=0.2e-9)
    assert loop.filter.vctrl > before + 0.02


@pytest.mark.parametrize("late, sign", [(2e-9, 1), (-2e-9, -1)])
def test_relock_from_either_side(late, sign):
    loop = locked_loop()
    for _ in range(5):
        loop.cycle(False, False)
    loop.phase_s = late
    errors = [loop.cycle(True, False)["phase_s"] for _ in range(300)]
    assert np.sign(errors[0]) == sign
    assert abs(errors[-1]) < 20e-12


def test_no_release_without_a_reference_fall():
    loop = locked_loop()
    loop.cycle(False, False)
    loop.cycle(False, False, ref_present=False)
    loop.cycle(True, False, ref_present=True)
    assert not loop.armed
    loop.cycle(True, False)
    assert loop.armed


def test_hold_leakage_moves_vctrl_by_its_charge():
    corner = dataclasses.replace(Corner.typical(), i_hold_leak=-2e-9)
    loop = locked_loop(corner)
    before = loop.filter.vctrl
    cycles = 100
    for _ in range(cycles):
        loop.cycle(False, False)
    # A constant current ramps both capacitors and, once C2's share has settled, adds its drop across R.
    moved = loop.filter.vctrl - before
    total = corner.c1 + corner.c2
    expected = corner.i_hold_leak * (cycles / corner.f_ref / total + corner.r * (corner.c1 / total) ** 2)
    assert moved == pytest.approx(expected, rel=0.02)


def test_non_finite_leakage_fails():
    with pytest.raises(ModelError):
        dataclasses.replace(Corner.typical(), i_hold_leak=float("nan"))
