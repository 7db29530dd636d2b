"""Icarus reset test of the control logic, run as the sign-off bench `reset`."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
FIGURES = ("unknown_before_settle", "samples", "unknown_outputs")


class ResetBenchError(Exception):
    pass


def parse(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetBenchError(f"the reset test printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    if figures["samples"] == 0:
        raise ResetBenchError("the reset test took no samples")
    return figures


def run(workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not TESTBENCH.is_file():
        raise ResetBenchError("rtl/*.sv or the reset testbench is missing")
    image = workdir / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(path) for path in sources]
                           + [str(TESTBENCH)], capture_output=True, text=True)
    (workdir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise ResetBenchError(f"iverilog failed:\n{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode:
        raise ResetBenchError(f"vvp failed:\n{sim.stderr}")
    for line in sim.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    # Icarus prints a failed assertion of the RTL and runs on.
    errors = [line for line in sim.stdout.splitlines() if line.startswith("ERROR:")]
    if errors:
        raise ResetBenchError("the RTL's assertion failed:\n" + "\n".join(errors[:5]))
    return parse(sim.stdout)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or "build/scratch/logic/reset")
    try:
        figures = run(workdir)
    except ResetBenchError as error:
        print(f"reset bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
