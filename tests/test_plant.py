import json
from pathlib import Path

import pytest

from model.plant import Plant, PlantError, fb_edge_times, load_corner, shifted
from model.pll import ModelError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9


def controls(**changes):
    values = {"pd": 0, "band": 16, "tail": 4, "cur": 3, "fallback": 0, "cp_en": 0, "vctrl_hold": 1, "amp_strobe": 0,
              "amp_level": 0}
    values.update(changes)
    return values


@pytest.fixture
def corner():
    return load_corner(CASES / "logic_tt.json")


# FEEDBACK EDGES

def test_one_edge_sits_at_the_phase():
    assert fb_edge_times({"fb_edges": 1, "phase_s": 1.5e-9, "f_vco": 3.2e9}, PERIOD, 32) == [1.5e-9]


@pytest.mark.parametrize("phase", [-4.5e-9, 4.5e-9])
def test_two_edges_one_feedback_period_apart_in_order(phase):
    # 32 cycles at 32/9 GHz is 9 ns, so the second edge is the other end of the cycle whichever edge is nearer.
    edges = fb_edge_times({"fb_edges": 2, "phase_s": phase, "f_vco": 32 / 9e-9}, PERIOD, 32)
    assert edges == pytest.approx([-4.5e-9, 4.5e-9])


def test_no_edge_gives_no_time():
    assert fb_edge_times({"fb_edges": 0, "phase_s": 0.0, "f_vco": 0.0}, PERIOD, 32) == []


def test_edges_without_a_frequency_raise():
    with pytest.raises(PlantError):
        fb_edge_times({"fb_edges": 1, "phase_s": 0.0, "f_vco": 0.0}, PERIOD, 32)


# AMPLITUDE AND COMPARATOR

def test_amplitude_follows_mode_cur_and_tail(corner):
    plant = Plant(corner)
    assert plant.amplitude(controls(fallback=1, cur=5)) == corner.amp_fallback[5]
    assert plant.amplitude(controls(cur=5, tail=2)) == corner.amp_tail[5][2]
    assert plant.amplitude(controls(cur=2, tail=5)) == corner.amp_tail[2][5]


def test_band_gain_raises_the_amplitude_at_lower_codes(corner):
    plant = Plant(corner, band_gain=0.01)
    base = corner.amp_tail[3][4]
    assert plant.amplitude(controls(band=14)) == pytest.approx(base * 1.02)
    assert plant.amplitude(controls(band=18)) == pytest.approx(base * 0.98)


def test_strobe_compares_the_amplitude_with_the_level(corner):
    plant = Plant(corner)
    amplitude = corner.amp_tail[3][4]
    below = max(code for code, level in enumerate(corner.cmp_levels) if level < amplitude)
    assert plant.step(controls(amp_strobe=1, amp_level=below))["amp_ok"] is True
    assert plant.step(controls(amp_strobe=1, amp_level=below + 1))["amp_ok"] is False


def test_decision_holds_between_strobes(corner):
    plant = Plant(corner)
    plant.step(controls(amp_strobe=1, amp_level=0))
    assert plant.step(controls(amp_strobe=0, amp_level=127))["amp_ok"] is True


# OSCILLATOR

def test_power_down_stops_the_feedback_clock(corner):
    plant = Plant(corner)
    assert plant.step(controls(pd=1))["fb"] == []
    edges = sum(len(plant.step(controls())["fb"]) for _ in range(100))
    assert 95 <= edges <= 105


def test_fallback_band_16_counts_its_own_frequency(corner):
    plant = Plant(corner)
    edges = sum(len(plant.step(controls(fallback=1))["fb"]) for _ in range(1000))
    assert edges == pytest.approx(1000 * corner.bands_fallback[16] / 3.2e9, abs=2)


def test_shifted_moves_both_tables(corner):
    moved = shifted(corner, 60e6)
    assert moved.bands_tail[3] - corner.bands_tail[3] == pytest.approx(60e6)
    assert moved.bands_fallback[30] - corner.bands_fallback[30] == pytest.approx(60e6)


def test_unresolved_control_raises(corner):
    with pytest.raises(PlantError):
        Plant(corner).step(controls(band=None))


# CORNER FILES

@pytest.mark.parametrize("name", ["logic_corner_garbled.json", "logic_corner_levels_unsorted.json",
                                  "logic_corner_no_curves.json", "logic_missing.json"])
def test_bad_corner_files_raise(name):
    with pytest.raises(ModelError):
        load_corner(CASES / name)


@pytest.mark.parametrize("levels", [[0.01 * code for code in range(127)], [1.0] * 128])
def test_short_or_flat_levels_raise(corner, levels):
    with pytest.raises(PlantError):
        Plant(corner, levels=levels)


def test_given_levels_replace_the_corner_levels(corner):
    plant = Plant(corner, levels=[0.01 * code for code in range(128)])
    assert plant.step(controls(amp_strobe=1, amp_level=127))["amp_ok"] is True


# FAULT AND DRIFT SETTINGS

@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_comparator_ignores_the_level(corner, stuck):
    plant = Plant(corner, amp_stuck=stuck)
    assert plant.step(controls(amp_strobe=1, amp_level=0))["amp_ok"] is bool(stuck)
    assert plant.step(controls(amp_strobe=1, amp_level=127))["amp_ok"] is bool(stuck)


@pytest.mark.parametrize("settings", [{"amp_stuck": 2}, {"ramp_rate": -1e-5}, {"ramp_after": -1}])
def test_bad_fault_settings_raise(corner, settings):
    with pytest.raises(PlantError):
        Plant(corner, **settings)


def test_ramp_waits_rises_and_stops(corner):
    plant = Plant(corner, ramp_rate=1e-3, ramp_limit=0.05, ramp_after=10)
    base = corner.amp_tail[3][4]
    plant.pumped = 10
    assert plant.amplitude(controls()) == pytest.approx(base)
    plant.pumped = 30
    assert plant.amplitude(controls()) == pytest.approx(base * 1.02)
    plant.pumped = 500
    assert plant.amplitude(controls()) == pytest.approx(base * 1.05)


def test_ramp_counts_pumped_cycles_only(corner):
    plant = Plant(corner, ramp_rate=1e-3, ramp_limit=0.5)
    for _ in range(20):
        plant.step(controls(vctrl_hold=1, cp_en=0))
    assert plant.scale() == 1
    for _ in range(20):
        plant.step(controls(vctrl_hold=0, cp_en=1))
    assert plant.scale() == pytest.approx(1.02)


def test_band_gain_counts_from_its_reference(corner):
    plant = Plant(corner, band_gain=0.01, band_reference=10)
    base = corner.amp_tail[3][4]
    assert plant.amplitude(controls(band=10)) == pytest.approx(base)
    assert plant.amplitude(controls(band=7)) == pytest.approx(base * 1.03)


def test_stopped_vco_gives_no_edge_and_no_amplitude_then_starts(corner):
    plant = Plant(corner)
    plant.stop_vco(5)
    assert plant.amplitude(controls()) == 0
    dead = [plant.step(controls(amp_strobe=1, amp_level=0)) for _ in range(5)]
    assert all(result["fb"] == [] and result["amp_ok"] is False for result in dead)
    edges = sum(len(plant.step(controls())["fb"]) for _ in range(100))
    assert 95 <= edges <= 105 and not plant.vco_dead


def test_vco_stopped_for_good_stays_stopped(corner):
    plant = Plant(corner)
    plant.stop_vco()
    assert all(plant.step(controls())["fb"] == [] for _ in range(200))


def test_power_down_has_no_amplitude(corner):
    assert Plant(corner).amplitude(controls(pd=1)) == 0


# GENERATED CORNER FILES

def test_generated_header_is_set_aside(tmp_path):
    data = json.loads((CASES / "logic_tt.json").read_text())
    data = {"generated": {"source": "curves.json"}, **data}
    (tmp_path / "corner.json").write_text(json.dumps(data))
    assert load_corner(tmp_path / "corner.json").kvco == data["kvco"]


@pytest.mark.parametrize("change", [{"generated": "by hand"}, {"made_by": "hand"}])
def test_bad_header_or_unknown_field_raises(tmp_path, change):
    data = json.loads((CASES / "logic_tt.json").read_text())
    data.update(change)
    (tmp_path / "corner.json").write_text(json.dumps(data))
    with pytest.raises(PlantError):
        load_corner(tmp_path / "corner.json")


# A CUR STEP IN A RUNNING LOOP

def running(corner, cycles=5, **changes):
    """A plant whose loop has run a few cycles with the pump on at cur 3."""
    plant = Plant(corner)
    for _ in range(cycles):
        plant.step(controls(vctrl_hold=0, cp_en=1, **changes))
    return plant


@pytest.mark.parametrize("down", [1, -2])
def test_a_cur_step_in_the_loop_moves_the_frequency_and_the_edge(corner, down):
    import dataclasses
    stepped = dataclasses.replace(corner, cur_step_hz=8e6, cur_step_kick_s=150e-12)
    plant, twin = running(stepped), running(stepped)
    loop = plant.loop
    plant.step(controls(vctrl_hold=0, cp_en=1, cur=3 - down))
    twin.step(controls(vctrl_hold=0, cp_en=1))
    assert plant.loop is loop
    assert plant.loop.corner.bands_tail[16] - corner.bands_tail[16] == pytest.approx(8e6 * down)
    assert plant.last["phase_s"] - twin.last["phase_s"] == pytest.approx(150e-12 * down, rel=0.5)


def test_the_kick_moves_the_feedback_edge_late_for_a_positive_kick(corner):
    import dataclasses
    kicked = dataclasses.replace(corner, cur_step_hz=0.0, cur_step_kick_s=100e-12)
    plant, twin = running(kicked), running(kicked)
    plant.step(controls(vctrl_hold=0, cp_en=1, cur=2))
    twin.step(controls(vctrl_hold=0, cp_en=1))
    # One cycle of pump reaction is far under the kick, so the edge lands about 100 ps later.
    assert 60e-12 < plant.last["phase_s"] - twin.last["phase_s"] <= 100e-12


def test_a_cur_change_with_vctrl_held_moves_nothing(corner):
    import dataclasses
    stepped = dataclasses.replace(corner, cur_step_hz=8e6, cur_step_kick_s=150e-12)
    plant, twin = Plant(stepped, seed=3), Plant(stepped, seed=3)
    plant.step(controls())
    twin.step(controls())
    assert plant.step(controls(cur=2))["fb"] == twin.step(controls())["fb"]
