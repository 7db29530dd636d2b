import json
import os
import shutil
from pathlib import Path

import pytest

from model import comparator, logic_curves
from model.logic_curves import (FAULT, CurvesError, Outcome, bands_at_vmid, calibration_outcomes, calibration_rule,
                                generate, in_lock_trip, longest_middle, measured_levels, newest_curves, read_curves)
from model.plant import load_corner

CASES = Path(__file__).parent / "cases"
MADE_UP = CASES / "logic_curves_made_up.json"
TOP = comparator.STRESS_CODE


def made_up():
    return json.loads(MADE_UP.read_text())


def written(tmp_path, data, name="curves.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# CURVES FILE

def test_made_up_curves_are_read():
    curves = read_curves(MADE_UP)
    assert curves["corner"] == "tt"
    assert curves["amp_tail"][2][5] == pytest.approx(1.3731)
    assert curves["trips"] == {0: 0.9393, 64: 1.61138, 109: 1.78171}
    assert curves["calibration"]["fallback"] is False
    assert curves["cur_step"]["df_hz"] == pytest.approx(5e6) and curves["cur_step"]["end_s"] == pytest.approx(60e-12)


def test_no_cur_step_where_calibration_ends_on_cur_0(tmp_path):
    data = made_up()
    data["cur_step"] = None
    data["stress_code"] = TOP
    target = tmp_path / "logic_tt.json"
    generate(written(tmp_path, data, "logic_curves_made_up.json"), target, base=CASES / "logic_tt.json")
    corner = load_corner(target)
    assert corner.cur_step_hz == 0 and corner.cur_step_kick_s == 0


def test_a_curves_file_without_the_cur_step_raises(tmp_path):
    data = made_up()
    del data["cur_step"]
    with pytest.raises(CurvesError):
        read_curves(written(tmp_path, data))


@pytest.mark.parametrize("change", [
    {"corner": "xx"}, {"vdd": "1.8"}, {"band": 32}, {"amp_fallback": [1.0] * 7}, {"amp_tail": [[1.0] * 8] * 7},
    {"trips": {}}, {"trips": {"top": 1.8}}, {"stress_code": 128}, {"calibration": {"cur": 7}},
    {"bands": {"tail": {"low": [3e9] * 32}}}, {"vmid": 1.6}, {"amp_fallback": [-1.0] * 8},
    {"cur_step": {"cur": 0, "df_hz": 5e6, "end_s": 1e-11, "hit_s": 1e-11}}, {"cur_step": {"cur": 7, "df_hz": "5e6"}},
    {"cur_step": [1, 2]}])
def test_bad_curves_raise(tmp_path, change):
    data = made_up()
    data.update(change)
    with pytest.raises(CurvesError):
        read_curves(written(tmp_path, data))


@pytest.mark.parametrize("name", ["logic_curves_short.json", "garbled.data", "logic_curves_missing.json"])
def test_short_garbled_or_missing_files_raise(name):
    with pytest.raises(CurvesError):
        read_curves(CASES / name)


# CORNER FILE

def test_bands_at_vmid_lie_between_the_window_ends():
    report = {"low": [3.0e9, 2.9e9], "high": [3.11e9, 3.0e9]}
    assert bands_at_vmid(report, 1.8, 0.9) == pytest.approx([3.055e9, 2.95e9])
    # A quarter of the way up the window: vmid 0.625 V on a 1.8 V supply.
    assert bands_at_vmid(report, 1.8, 0.625) == pytest.approx([3.0275e9, 2.925e9])


def test_levels_meet_every_measured_trip():
    design = comparator.levels(1.8)
    levels = measured_levels(1.8, {0: design[0] * 1.01, 64: design[64], 109: design[109] * 0.99})
    assert levels[0] == pytest.approx(design[0] * 1.01)
    assert levels[64] == pytest.approx(design[64])
    assert levels[109] == pytest.approx(design[109] * 0.99)
    # Halfway between codes 0 and 64 the ratio is halfway too, and past the last trip it is held.
    assert levels[32] == pytest.approx(design[32] * 1.005)
    assert levels[127] == pytest.approx(design[127] * 0.99)


def test_one_trip_scales_every_level():
    design = comparator.levels(1.71)
    levels = measured_levels(1.71, {109: design[109] * 1.02})
    assert levels[5] == pytest.approx(design[5] * 1.02)
    assert levels[120] == pytest.approx(design[120] * 1.02)


def test_trips_that_fold_the_levels_raise():
    design = comparator.levels(1.8)
    with pytest.raises(CurvesError):
        measured_levels(1.8, {40: design[40], 41: design[40] * 0.99})


def made_up_at_top(tmp_path):
    """The made-up curves with the comparator's present stress code, which the generator insists on."""
    data = made_up()
    data["stress_code"] = TOP
    return written(tmp_path, data, "logic_curves_made_up.json")


def test_generated_corner_keeps_the_loop_and_takes_the_run(tmp_path):
    target = tmp_path / "logic_tt.json"
    generate(made_up_at_top(tmp_path), target, base=CASES / "logic_tt.json")
    corner, base = load_corner(target), load_corner(CASES / "logic_tt.json")
    assert corner.kvco == base.kvco and corner.r == base.r and corner.div_delay == base.div_delay
    assert corner.amp_tail[2][5] == pytest.approx(1.3731)
    assert corner.bands_tail[0] == pytest.approx(3.58e9)
    assert corner.bands_fallback[31] == pytest.approx(3.56e9 - 25e6 * 31 + 22e6)
    assert corner.cmp_levels[109] == pytest.approx(1.78171)
    header = json.loads(target.read_text())["generated"]
    assert header["source"].endswith("logic_curves_made_up.json")
    assert len(header["commit"]) == 40 and len(header["source_sha256"]) == 64
    assert header["vco_calibration"]["cur"] == 7
    assert corner.cur_step_hz == pytest.approx(5e6) and corner.cur_step_kick_s == pytest.approx(60e-12)


def test_a_stress_code_other_than_the_comparator_raises(tmp_path):
    data = made_up()
    data["stress_code"] = TOP - 1
    with pytest.raises(CurvesError):
        generate(written(tmp_path, data), tmp_path / "out.json", base=CASES / "logic_tt.json")


def test_curves_of_another_corner_than_the_base_raise(tmp_path):
    data = made_up()
    data["corner"] = "ss"
    with pytest.raises(CurvesError):
        generate(written(tmp_path, data), tmp_path / "out.json", base=CASES / "logic_tt.json")


def test_a_missing_base_raises(tmp_path):
    with pytest.raises(CurvesError):
        generate(MADE_UP, tmp_path / "logic_tt.json")


def test_the_newest_run_of_a_corner_is_found(tmp_path):
    older = tmp_path / "a.sim.vco" / "spec" / "vco" / "tt" / "curves.json"
    newer = tmp_path / "b.sim.vco" / "spec" / "vco" / "tt" / "curves.json"
    for path, stamp in ((newer, 2_000_000_000), (older, 1_000_000_000)):
        path.parent.mkdir(parents=True)
        shutil.copy(MADE_UP, path)
        os.utime(path, (stamp, stamp))
    assert newest_curves("tt", tmp_path) == newer
    with pytest.raises(CurvesError):
        newest_curves("ff", tmp_path)


def test_command_line_writes_the_corner_file(tmp_path):
    shutil.copy(CASES / "logic_tt.json", tmp_path / "logic_tt.json")
    (tmp_path / "in").mkdir()
    source = made_up_at_top(tmp_path / "in")
    assert logic_curves.main([str(source), "--out", str(tmp_path)]) == 0
    assert load_corner(tmp_path / "logic_tt.json").amp_fallback[0] == pytest.approx(1.30)
    assert logic_curves.main([str(CASES / "logic_curves_short.json"), "--out", str(tmp_path)]) == 1


# CALIBRATION RULE

LEVELS = [0.01 * code for code in range(128)]
TOP_TEST = 109                                      # top level 1.09 V
GAINS = [0.0, 0.01, 0.03, 0.04, 0.04, 0.03, 0.01, 0.0]


def curve(gains=GAINS, fallback_base=0.705, check_boost=0.0, check_band=12):
    def amplitude(cur, tail, fallback, band):
        value = fallback_base + 0.05 * cur + (0.0 if fallback else gains[tail])
        return value + (check_boost if band == check_band else 0.0)
    return amplitude


def decide(amplitude):
    return lambda cur, tail, fallback, band, level: amplitude(cur, tail, fallback, band) > LEVELS[level]


def test_rule_on_a_known_curve():
    # Tail code 4 crosses 1.09 V between cur 6 and 7; fallback at cur 6 is 1.005 V, so codes 1 to 6 pass 1.01 V.
    assert calibration_rule(decide(curve()), 13, 13, top=TOP_TEST) == Outcome(6, 3, False, False, False)


def test_middle_of_the_longest_run_in_both_orders():
    assert longest_middle([0, 1, 1, 1, 0, 1, 1, 0]) == 2
    assert longest_middle([0, 1, 1, 0, 1, 1, 1, 0]) == 5
    assert longest_middle([1, 1, 0, 0, 0, 0, 1, 1]) == 0
    assert longest_middle([0, 0, 0, 0, 0, 0, 1, 1]) == 6


def test_no_passing_code_ends_in_fallback():
    # Without tail gain cur 7 stays under the top level (1.055 V), and no code passes 1.06 V.
    assert calibration_rule(decide(curve(gains=[0.0] * 8)), 13, 13, top=TOP_TEST) == Outcome(7, 4, True, True, False)


def test_a_stress_trip_lowers_cur_and_repeats_the_tail_step():
    gains = [0.0, 0.01, 0.03, 0.09, 0.04, 0.03, 0.01, 0.0]
    # Code 3 at cur 6 is 1.095 V, over the top level, so cur 5 is tried, where codes 1 to 6 pass again.
    assert calibration_rule(decide(curve(gains=gains)), 13, 13, top=TOP_TEST) == Outcome(5, 3, False, False, False)


def test_a_trip_at_the_final_band_lowers_cur_there_only():
    amplitude = curve(check_boost=0.1)
    assert calibration_rule(decide(amplitude), 13, 12, top=TOP_TEST) == Outcome(4, 3, False, False, False)
    assert calibration_rule(decide(amplitude), 13, 13, top=TOP_TEST) == Outcome(6, 3, False, False, False)


def test_a_trip_at_cur_0_is_a_fault():
    assert calibration_rule(decide(curve(check_boost=0.5)), 13, 12, top=TOP_TEST) == FAULT


@pytest.mark.parametrize("stuck", [False, True])
def test_a_stuck_comparator_is_a_fault(stuck):
    assert calibration_rule(lambda *decision: stuck, 13, 13, top=TOP_TEST) == FAULT


def test_a_fallback_level_of_0_is_a_fault():
    # Level 0 trips at cur 0, but at cur 6 the fallback amplitude is under level 1 (a comparator that folds).
    def over(cur, tail, fallback, band, level):
        return level == 0 if fallback and cur else curve()(cur, tail, fallback, band) > LEVELS[level]
    assert calibration_rule(over, 13, 13, top=TOP_TEST) == FAULT


def test_a_cur_override_is_the_ceiling_of_the_current_step():
    amplitude = curve(fallback_base=0.855)        # tail code 4 crosses the top between cur 3 and 4
    assert calibration_rule(decide(amplitude), 13, 13, cur_override=7, top=TOP_TEST).cur == 3
    assert calibration_rule(decide(amplitude), 13, 13, cur_override=2, top=TOP_TEST).cur == 2


def test_tail_and_fallback_overrides_replace_the_choice():
    assert calibration_rule(decide(curve()), 13, 13, tail_override=1, top=TOP_TEST) == Outcome(6, 1, False, False, False)
    assert calibration_rule(decide(curve()), 13, 13, force_fallback=True, top=TOP_TEST) == Outcome(6, 3, True, False, False)


def test_a_decision_inside_the_noise_goes_both_ways():
    # Tail code 4 at cur 7 is 1.0925 V, 2.5 mV over the top level.
    amplitude = curve(fallback_base=0.7025)
    assert calibration_outcomes(amplitude, LEVELS, 13, 13, top=TOP_TEST) == {Outcome(6, 3, False, False, False)}
    found = calibration_outcomes(amplitude, LEVELS, 13, 13, noise_v=1e-3, top=TOP_TEST)
    assert Outcome(6, 3, False, False, False) in found and any(outcome.cur == 7 for outcome in found)


def test_too_many_paths_raise():
    with pytest.raises(CurvesError):
        calibration_outcomes(curve(), LEVELS, 13, 13, noise_v=0.2, limit=10, top=TOP_TEST)


def test_a_trip_in_lock_changes_no_code_at_any_cur():
    assert in_lock_trip(4, 3, False) == (4, 3, False)
    assert in_lock_trip(0, 3, False) == (0, 3, False)
    assert in_lock_trip(2, 4, True) == (2, 4, True)
