"""Self-checking cocotb bench of the control logic around the plant, run as the sign-off bench `logic`."""

import argparse
import json
import os
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "montail_ctrl"
MODULE = "ctrl_cases"
MODEL_CASES = "coldstart_model,relock_model"
# The model cases run in the model bench with its fitted corner, so this bench leaves them out.
OWN_CASES = MODULE + r"\.(?!\w*_model$)\w+$"


class LogicBenchError(Exception):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LogicBenchError(f"{RTL / (TOP + '.sv')} is missing")
    return files


def stress_code():
    """The RTL's stress level, which must be the comparator's, since the bench runs the RTL as it is built."""
    from model import comparator
    text = (RTL / f"{TOP}.sv").read_text()
    found = re.findall(r"parameter\s+logic\s*\[6:0\]\s*STRESS_LEVEL\s*=\s*7'd(\d+)", text)
    if len(found) != 1:
        raise LogicBenchError(f"{TOP}.sv: no single STRESS_LEVEL parameter")
    code = int(found[0])
    if code != comparator.STRESS_CODE:
        raise LogicBenchError(f"the RTL's STRESS_LEVEL {code} is not the comparator's STRESS_CODE {comparator.STRESS_CODE}")
    return code


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_results(path):
    """Pass or fail of every case in a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"{path}: unreadable results ({error})") from None
    results = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"{path}: a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        results[name] = "skipped" if skipped else "fail" if failed else "pass"
    if not results:
        raise LogicBenchError(f"{path}: no test cases")
    return results


def assertion_errors(text):
    """Reports of the RTL's own assertions in a simulation log."""
    return len(re.findall(r"^ERROR: .*: montail_ctrl: ", text, re.MULTILINE))


def run(workdir, cases=None, environment=None, test_filter=None):
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stress_code()
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources()], hdl_toplevel=TOP, build_dir=str(workdir / "sim_build"),
                 build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=str(workdir / "build.log"))
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = {"LOGIC_OUT": str(workdir)}
    extra.update(environment or {})
    results_xml = workdir / "results.xml"
    if results_xml.exists():
        results_xml.unlink()
    runner.test(hdl_toplevel=TOP, test_module=MODULE, test_dir=str(workdir), build_dir=str(workdir / "sim_build"),
                testcase=cases, test_filter=test_filter, extra_env=extra, results_xml=str(results_xml),
                log_file=str(workdir / "test.log"))
    results = read_results(results_xml)
    # Icarus prints a failed assertion and runs on, so the log is read for them.
    try:
        log = (workdir / "test.log").read_text()
    except OSError as error:
        raise LogicBenchError(f"no simulation log ({error})") from None
    if assertion_errors(log):
        results["rtl_assertion"] = "fail"
    return results


def run_model_cases(corner_json, workdir):
    """Cold start and the worst relock over a sweep of return phases, the RTL around the given corner."""
    workdir = Path(workdir)
    figures = workdir / "model_cases.json"
    if figures.exists():
        figures.unlink()
    results = run(workdir, cases=MODEL_CASES.split(","), environment={"LOGIC_CORNER": str(Path(corner_json).resolve())})
    try:
        values = json.loads(figures.read_text())
    except (OSError, ValueError) as error:
        raise LogicBenchError(f"{figures}: no figures from the model cases ({error})") from None
    for name in ("coldstart_us", "relock_us", "relock_late_us", "relock_band_shift"):
        if not isinstance(values.get(name), (int, float)):
            raise LogicBenchError(f"{figures}: {name} missing")
    values["failures"] = sum(1 for outcome in results.values() if outcome != "pass")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="comma-separated case names (default: every case)")
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or "build/scratch/logic/run")
    try:
        if args.cases:
            results = run(workdir, cases=args.cases.split(","))
        else:
            results = run(workdir, test_filter=OWN_CASES)
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    misses = [name for name, outcome in results.items() if outcome != "pass"]
    for name, outcome in results.items():
        print(f"case {name}: {outcome}")
    for name in misses:
        print(f"miss: {name}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(misses)}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
