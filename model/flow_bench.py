"""OpenROAD flow of the control logic, run as the sign-off bench `flow`."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = Path("sky130hd") / "montail_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowBenchError(Exception):
    pass


def count_drc(text):
    """Violations in a report of OpenROAD's detailed router (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not line.strip():
            continue
        elif not (line[0].isspace() and count):
            raise FlowBenchError(f"unread line {number} of the DRC report: {line!r}")
    return count


def sections(text):
    """Lines of each '== NAME' section that report.tcl prints, without the tools' own messages."""
    found = {}
    current = None
    for line in text.splitlines():
        header = re.fullmatch(r"== (\w+)", line.strip())
        if header:
            current = header.group(1)
            if current in found:
                raise FlowBenchError(f"section {current} printed twice")
            found[current] = []
        elif current is not None and line.strip() and not line.startswith("["):
            found[current].append(line.strip())
    if "end" not in found:
        raise FlowBenchError("the report stopped before its end")
    return found


def read_values(lines, names, section):
    values = {}
    for line in lines:
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line)
        if not match or match.group(1) not in names:
            raise FlowBenchError(f"unread line in section {section}: {line!r}")
        if match.group(1) in values:
            raise FlowBenchError(f"{match.group(1)} printed twice in section {section}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowBenchError(f"section {section} lacks {', '.join(missing)}")
    return values


def worst_slacks(lines):
    """Smallest slack for each corner and check over the path groups, with the endpoint of each."""
    worst = {}
    for line in lines:
        match = re.fullmatch(rf"slack (\w+) (\w+) ({NUMBER}) (\S+)", line)
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise FlowBenchError(f"unread line in section slack: {line!r}")
        key = (match.group(1), match.group(2))
        slack = float(match.group(3))
        if key not in worst or slack < worst[key][0]:
            worst[key] = (slack, match.group(4))
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in worst]
    if missing:
        raise FlowBenchError(f"no path timed for {', '.join(missing)}")
    return worst


def parse(report, drc_report):
    """Figures of the bench from report.tcl's output and the router's DRC report."""
    found = sections(report)
    for name in ("violations", "cells", "slack"):
        if name not in found:
            raise FlowBenchError(f"the report has no section {name}")
    violations = read_values(found["violations"], ("antenna_nets", "unrouted_nets"), "violations")
    cells = read_values(found["cells"], ("cells", "area_um2"), "cells")
    worst = worst_slacks(found["slack"])

    figures = {"drc_violations": count_drc(drc_report),
               "antenna_violations": int(violations["antenna_nets"]),
               "unrouted_nets": int(violations["unrouted_nets"])}
    figures["violations"] = figures["drc_violations"] + figures["antenna_violations"] + figures["unrouted_nets"]
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = worst[(corner, check)][0]
    figures["cells"] = int(cells["cells"])
    figures["area_um2"] = cells["area_um2"]
    endpoints = {f"{check}_slack_{corner}_ns": worst[(corner, check)][1] for corner in CORNERS for check in CHECKS}
    return figures, endpoints


def run_logged(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowBenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def run(workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_logged([str(FLOW / "run.sh"), str(workdir)], workdir / "flow.log")

    odb = workdir / "results" / STAGE / "5_route.odb"
    drc = workdir / "reports" / STAGE / "5_route_drc.rpt"
    for path in (odb, drc):
        if not path.is_file():
            raise FlowBenchError(f"the flow left no {path}")

    env = dict(os.environ, FLOW_ODB=str(odb), FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_WORK=str(workdir))
    report = workdir / "report.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")], report, env)
    return parse(report.read_text(errors="replace"), drc.read_text(errors="replace"))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        figures, endpoints = run(workdir)
    except FlowBenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, endpoint in endpoints.items():
        print(f"flow bench: {name} ends at {endpoint}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
