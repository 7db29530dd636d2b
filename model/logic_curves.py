"""Corner files of the logic bench from a vco bench curves run, and the calibration rule on those curves."""

import argparse
import datetime
import hashlib
import json
import math
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from model import comparator
from model.pll import BANDS, LEVELS, ModelError
from model.plant import load_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEARCH = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss", "ff")
CODES = 8
PUMP_MARGIN = 0.35             # V, pump window inside the rails
LOOP_FIELDS = ("icp_up", "icp_dn", "r", "c1", "c2", "kvco", "t_reset", "div_delay", "f_ref", "n", "vctrl_min",
               "c_var_fast", "c_var_branch", "r_var_branch")
MARGIN = 1                     # fine steps above the fallback level, as amp_cal
RETRIES = 7
AMBIGUOUS_SIGMAS = 5           # a decision this close to its level can go either way


class CurvesError(ModelError):
    pass


# CURVES FILE

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurvesError(f"{name} must be a number, not {value!r}")
    return float(value)


def integer(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise CurvesError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return value


def numbers(values, count, name, positive=True):
    if not isinstance(values, list) or len(values) != count:
        raise CurvesError(f"{name} needs {count} values")
    result = [number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if positive and any(value <= 0 for value in result):
        raise CurvesError(f"{name} must be positive")
    return result


def read_curves(path):
    """The curves file of one corner, checked against its schema."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CurvesError(f"{path}: unreadable curves ({error})") from None
    if not isinstance(data, dict):
        raise CurvesError(f"{path}: the curves must be a JSON object")
    try:
        if data.get("corner") not in CORNERS:
            raise CurvesError(f"corner must be one of {', '.join(CORNERS)}, not {data.get('corner')!r}")
        curves = {"corner": data["corner"], "vdd": number(data.get("vdd"), "vdd"),
                  "temp": number(data.get("temp"), "temp"), "band": integer(data.get("band"), "band", BANDS - 1),
                  "vmid": number(data.get("vmid"), "vmid"),
                  "amp_fallback": numbers(data.get("amp_fallback"), CODES, "amp_fallback"),
                  "f_fallback": numbers(data.get("f_fallback"), CODES, "f_fallback"),
                  "stress_code": integer(data.get("stress_code"), "stress_code", LEVELS - 1)}
        for name in ("amp_tail", "f_tail"):
            rows = data.get(name)
            if not isinstance(rows, list) or len(rows) != CODES:
                raise CurvesError(f"{name} needs {CODES} rows, one a cur code")
            curves[name] = [numbers(row, CODES, f"{name}[{cur}]") for cur, row in enumerate(rows)]
        trips = data.get("trips")
        if not isinstance(trips, dict) or not trips:
            raise CurvesError("trips needs at least one measured comparator trip")
        curves["trips"] = {}
        for key, volts in trips.items():
            if not key.isdigit() or not 0 <= int(key) < LEVELS:
                raise CurvesError(f"trips: {key!r} is not an amp_level code")
            curves["trips"][int(key)] = number(volts, f"trips[{key}]")
        calibration = data.get("calibration")
        if not isinstance(calibration, dict) or not isinstance(calibration.get("fallback"), bool):
            raise CurvesError("calibration needs cur, tail, fallback (true or false), search_band and final_band")
        curves["calibration"] = {"cur": integer(calibration.get("cur"), "calibration cur", 7),
                                 "tail": integer(calibration.get("tail"), "calibration tail", 7),
                                 "fallback": calibration["fallback"],
                                 "search_band": integer(calibration.get("search_band"), "search_band", BANDS - 1),
                                 "final_band": integer(calibration.get("final_band"), "final_band", BANDS - 1)}
        if "cur_step" not in data:
            raise CurvesError("cur_step needs the in-lock cur step, or null where calibration ends on cur 0")
        step = data["cur_step"]
        if step is not None:
            if not isinstance(step, dict):
                raise CurvesError("cur_step must be an object or null")
            curves["cur_step"] = {"cur": integer(step.get("cur"), "cur_step cur", 7),
                                  "df_hz": number(step.get("df_hz"), "cur_step df_hz"),
                                  "end_s": number(step.get("end_s"), "cur_step end_s"),
                                  "hit_s": number(step.get("hit_s"), "cur_step hit_s")}
            if curves["cur_step"]["cur"] == 0:
                raise CurvesError("cur_step starts at cur 0, where no lower code is left")
        else:
            curves["cur_step"] = None
        bands = data.get("bands")
        if not isinstance(bands, dict):
            raise CurvesError("bands needs a tail and a fallback report")
        curves["bands"] = {}
        for mode in ("tail", "fallback"):
            report = bands.get(mode)
            if not isinstance(report, dict):
                raise CurvesError(f"bands needs a {mode} report")
            curves["bands"][mode] = {edge: numbers(report.get(edge), BANDS, f"bands {mode} {edge}")
                                     for edge in ("low", "high")}
    except CurvesError as error:
        raise CurvesError(f"{path}: {error}") from None
    if not PUMP_MARGIN < curves["vmid"] < curves["vdd"] - PUMP_MARGIN:
        raise CurvesError(f"{path}: vmid {curves['vmid']} V lies outside the pump window")
    return curves


# CORNER FILE

def bands_at_vmid(report, vdd, vmid):
    """Each band's frequency at vmid, linear between vctrl 0.35 V and vdd - 0.35 V."""
    share = (vmid - PUMP_MARGIN) / (vdd - 2 * PUMP_MARGIN)
    return [low + (high - low) * share for low, high in zip(report["low"], report["high"])]


def measured_levels(vdd, trips):
    """The comparator's design levels, each scaled by the ratio of measured trip to design level, which is
    interpolated linearly in code between the measured codes and held beyond them."""
    design = comparator.levels(vdd)
    measured = sorted(trips)
    ratios = [trips[level] / design[level] for level in measured]
    levels = []
    for level in range(LEVELS):
        if level <= measured[0]:
            ratio = ratios[0]
        elif level >= measured[-1]:
            ratio = ratios[-1]
        else:
            upper = next(index for index, found in enumerate(measured) if found >= level)
            low_code, high_code = measured[upper - 1], measured[upper]
            share = (level - low_code) / (high_code - low_code)
            ratio = ratios[upper - 1] + (ratios[upper] - ratios[upper - 1]) * share
        levels.append(design[level] * ratio)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise CurvesError("the measured trips make the levels fall between codes")
    return levels


def git_commit():
    found = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode:
        raise CurvesError(f"no git commit for the header ({found.stderr.strip()})")
    return found.stdout.strip()


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def corner_data(curves, base, source):
    """The corner file's fields: curves, bands and levels from the run, the loop from the base corner."""
    if curves["stress_code"] != comparator.STRESS_CODE:
        raise CurvesError(f"the run's stress code {curves['stress_code']} is not the comparator's "
                          f"STRESS_CODE {comparator.STRESS_CODE}")
    if base.name != curves["corner"]:
        raise CurvesError(f"the base corner is {base.name}, the curves are {curves['corner']}")
    vdd, vmid = curves["vdd"], curves["vmid"]
    data = {"name": curves["corner"], "vdd": vdd, "vmid": vmid}
    data.update({name: getattr(base, name) for name in LOOP_FIELDS})
    data["vctrl_max"] = vdd - PUMP_MARGIN
    data["bands_tail"] = bands_at_vmid(curves["bands"]["tail"], vdd, vmid)
    data["bands_fallback"] = bands_at_vmid(curves["bands"]["fallback"], vdd, vmid)
    data["amp_fallback"] = curves["amp_fallback"]
    data["amp_tail"] = curves["amp_tail"]
    data["cmp_levels"] = measured_levels(vdd, curves["trips"])
    data["stress_level_code"] = curves["stress_code"]
    step = curves["cur_step"]
    data["cur_step_hz"] = step["df_hz"] if step else 0.0
    data["cur_step_kick_s"] = step["end_s"] if step else 0.0
    text = Path(source).read_bytes()
    stamp = datetime.datetime.fromtimestamp(Path(source).stat().st_mtime, datetime.timezone.utc)
    header = {
        "note": "generated by model/logic_curves.py (make logic-cases) from a vco bench curves run; edit the run, "
                "not this file",
        "source": shown_path(source),
        "source_sha256": hashlib.sha256(text).hexdigest(),
        "source_time": stamp.isoformat(timespec="seconds"),
        "commit": git_commit(),
        "temp": curves["temp"],
        "curves_band": curves["band"],
        "bands": "both tables at vmid, linear between the run's coverage at vctrl 0.35 V and vdd - 0.35 V",
        "levels": "the comparator's design levels scaled to the run's measured trips",
        "trips": {str(level): volts for level, volts in sorted(curves["trips"].items())},
        "loop": f"{', '.join(LOOP_FIELDS)} kept from the previous corner file",
        "vco_calibration": curves["calibration"],
        "cur_step": ("the one-code cur step down from the calibrated codes at the final band's lock point in the "
                     "running oscillator: settled frequency change and the edge deviation beyond its ramp once "
                     f"settled; its peak within 40 ns was {step['hit_s'] * 1e12:.1f} ps" if step else
                     "none: calibration ends on cur 0, where no lower code is left"),
    }
    return {"generated": header, **data}


def generate(source, target, base=None):
    curves = read_curves(source)
    base_path = Path(base) if base else Path(target)
    if not base_path.is_file():
        raise CurvesError(f"{base_path}: no base corner to take the loop fields from")
    data = corner_data(curves, load_corner(base_path), source)
    Path(target).write_text(json.dumps(data, indent=1) + "\n")
    load_corner(target)
    return data


def newest_curves(corner, search=SEARCH):
    found = sorted(Path(search).glob(f"*/spec/vco/{corner}/curves.json"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise CurvesError(f"no curves.json of corner {corner} under {shown_path(search)}")
    return found[-1]


# CALIBRATION RULE

Outcome = namedtuple("Outcome", "cur tail fallback cal_fail fault")
FAULT = Outcome(cur=0, tail=4, fallback=True, cal_fail=True, fault=True)


def longest_middle(passes):
    """The middle of the first longest run of passing codes, the lower middle for an even run."""
    best_start = best_length = run_start = run_length = 0
    for index, passed in enumerate(passes):
        if passed:
            if run_length == 0:
                run_start = index
            run_length += 1
            if run_length > best_length:
                best_start, best_length = run_start, run_length
        else:
            run_length = 0
    return best_start + (best_length - 1) // 2


def calibration_rule(over, search_band, check_band, cur_override=None, tail_override=None, force_fallback=False,
                     margin=MARGIN, top=None):
    """The codes amp_cal leaves at the end of step 4 for one sequence of decisions. over(cur, tail, fallback,
    band, level) is a comparator decision, amplitude over the level of that code. top is the stress-safe code,
    the comparator's STRESS_CODE unless given."""
    top = comparator.STRESS_CODE if top is None else top
    band = search_band

    # COMPARATOR CHECK
    if not over(0, 4, True, band, 0) or over(0, 4, True, band, top):
        return FAULT

    # CORE CURRENT, an override code being the ceiling
    ceiling = 7 if cur_override is None else cur_override
    cur = 0
    while True:
        tripped = over(cur, 4, False, band, top)
        if tripped or cur == ceiling:
            cur = cur - 1 if tripped and cur else cur
            break
        cur += 1

    retries, tail = 0, 4
    while True:
        # FALLBACK LEVEL
        fallback_level = 0
        for bit in range(6, -1, -1):
            if over(cur, tail, True, band, fallback_level | 1 << bit):
                fallback_level |= 1 << bit
        if fallback_level == 0:
            return FAULT

        # TAIL CODE
        test = fallback_level + margin
        passes = [test < LEVELS and over(cur, code, False, band, test) for code in range(CODES)]
        if tail_override is not None:
            tail = tail_override
        else:
            tail = longest_middle(passes) if any(passes) else 4
        fallback = force_fallback or (tail_override is None and not any(passes))
        cal_fail = not force_fallback and tail_override is None and not any(passes)

        # STRESS CHECK
        if not over(cur, tail, fallback, band, top):
            break
        if cur == 0 or retries == RETRIES:
            return FAULT
        cur, retries = cur - 1, retries + 1

    # FINAL BAND
    while over(cur, tail, fallback, check_band, top):
        if cur == 0:
            return FAULT
        cur -= 1
    return Outcome(cur, tail, bool(fallback), cal_fail, False)


def in_lock_trip(cur, tail, fallback):
    """The codes (cur, tail, fallback) amp_cal leaves after a top-level trip in lock: the same codes, at every cur,
    since the trip sets amp_high and changes no code while the outputs run."""
    return cur, tail, fallback


def calibration_outcomes(amplitude, levels, search_band, check_band, noise_v=0.0, limit=4096, **overrides):
    """Every outcome the rule can reach when decisions within AMBIGUOUS_SIGMAS of noise of their level go
    either way. amplitude(cur, tail, fallback, band) gives volts, levels the trip of every code."""
    if len(levels) != LEVELS:
        raise CurvesError(f"the rule needs {LEVELS} levels")
    window = AMBIGUOUS_SIGMAS * noise_v
    outcomes, scripts, tried = set(), [[]], 0
    while scripts:
        script, position = scripts.pop(), [0]
        tried += 1
        if tried > limit:
            raise CurvesError(f"more than {limit} decision paths")

        def over(cur, tail, fallback, band, level):
            difference = amplitude(cur, tail, fallback, band) - levels[level]
            if abs(difference) > window or window == 0:
                return difference > 0
            index = position[0]
            position[0] += 1
            if index == len(script):
                scripts.append(script + [True])
                script.append(False)
            return script[index]

        outcomes.add(calibration_rule(over, search_band, check_band, **overrides))
    return outcomes


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write tests/cases/logic_<corner>.json from vco bench curves runs")
    parser.add_argument("curves", nargs="*", help="curves.json files (default: the newest run of each corner "
                                                  "under build/signoff)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to find when no file is given")
    parser.add_argument("--out", default=str(CASES), help="folder of the corner files")
    args = parser.parse_args(argv)
    try:
        sources = [Path(path) for path in args.curves]
        if not sources:
            sources = [newest_curves(corner) for corner in args.corners.split(",")]
        for source in sources:
            corner = read_curves(source)["corner"]
            target = Path(args.out) / f"logic_{corner}.json"
            data = generate(source, target)
            calibration = data["generated"]["vco_calibration"]
            print(f"{corner}: read {shown_path(source)}, wrote {shown_path(target)} (vco bench calibration cur "
                  f"{calibration['cur']}, tail {calibration['tail']}, fallback {calibration['fallback']})")
    except ModelError as error:
        print(f"logic curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
