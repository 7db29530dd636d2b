"""Trip amplitudes, fine step and decision time of the amplitude comparator at one corner, run as the sign-off bench `amp`."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import comparator, measure
from model.measure import MeasureError

TANK_FREQUENCY = 3.2e9
TANK_COMMON = 0.79             # V, the running tank's common mode, not vdd/2
TANK_IMPEDANCE = 50.0          # ohm a side
STROBE_PERIOD = 10e-9
STROBE_DELAY = 5e-9
READ_AFTER = 4.5e-9            # strobe edge to the read of ok and the next amplitude
STEP = 12.5e-12               # 25 steps a tank cycle; 6.25 ps gave the same decisions at tt
BRACKET = 0.07                 # first bracket, a share of the level on each side
BISECTIONS = 8
TRIALS = 2 + BISECTIONS
RETRIES = 3


class AmpError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise AmpError(f"${name} is not set; run this bench through signoff (make sim BENCH=amp)")
    return value


# MEASUREMENTS

TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_trials(text, vdd):
    """Index, amplitude and decision of every `trial` line that ngspice echoed."""
    trials = []
    for line in text.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise MeasureError(f"garbled trial line: {line.strip()!r}")
        try:
            index, amplitude, ok = int(float(match[1])), float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"garbled trial line: {line.strip()!r}") from None
        if not (np.isfinite(amplitude) and np.isfinite(ok)) or amplitude <= 0:
            raise MeasureError(f"trial line out of range: {line.strip()!r}")
        # A decision must have settled to a rail by the read.
        if 0.2 * vdd < ok < 0.8 * vdd:
            raise MeasureError(f"ok at {ok:.3f} V is neither high nor low at trial {index}")
        trials.append((index, amplitude, ok > vdd / 2))
    if not trials:
        raise MeasureError("ngspice printed no trial line")
    return trials


def trip_point(trials):
    """Trip amplitude from (amplitude, passed) pairs: midway between the highest fail and the lowest pass.
    Returns (trip, half width). Every pass must lie above every fail."""
    passes = [amplitude for amplitude, passed in trials if passed]
    fails = [amplitude for amplitude, passed in trials if not passed]
    if not passes:
        raise MeasureError("no amplitude tried passed, so the trip lies above the bracket")
    if not fails:
        raise MeasureError("every amplitude tried passed, so the trip lies below the bracket")
    low, high = max(fails), min(passes)
    if low >= high:
        raise MeasureError(f"decisions are not monotonic: a fail at {low:.5f} V lies above a pass at {high:.5f} V")
    return (low + high) / 2, (high - low) / 2


def decision_delays(time, strobe, ok, vdd):
    """Delay from each strobe's rising edge to every ok edge that follows it, both edges of ok. The latch
    powers up in either state, so ok edges before the first strobe are not decisions and are skipped."""
    strobe_edges = measure.crossings(time, strobe, vdd / 2, "rise")
    if len(strobe_edges) == 0:
        raise MeasureError("no strobe edge")
    ok_edges = np.sort(np.concatenate([measure.crossings(time, ok, vdd / 2, "rise"),
                                       measure.crossings(time, ok, vdd / 2, "fall")]))
    ok_edges = ok_edges[ok_edges > strobe_edges[0]]
    if len(ok_edges) == 0:
        raise MeasureError("ok never changed after a strobe, so there is no decision time")
    return np.array([edge - strobe_edges[strobe_edges < edge][-1] for edge in ok_edges])


def cpu_seconds():
    """CPU seconds of every simulation this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick the worst from")
    return max(values, key=abs)


# DECK

def trip_deck(code, low, high, *, header, netlist, vdd, common_mode, record=False):
    """One transient that bisects the trip of one code between low and high (V diff peak)."""
    lines = ["* montail amplitude comparator trip", f'.include "{header}"', f'.include "{netlist}"',
             "", "* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
             # The other bias outputs see resistors in place of their diodes.
             "rib_vco vdd ib_vco 8k", "rib_cp vdd ib_cp 40k", "rib_cml ib_cml 0 7k",
             "", "* TANK STAND-IN",
             f"venvelope envelope 0 dc {low:.6f}",
             f"btankp tankp_drive 0 v = {common_mode} + v(envelope) / 2 * sin(2 * pi * {TANK_FREQUENCY:.6e} * time)",
             f"btankn tankn_drive 0 v = {common_mode} - v(envelope) / 2 * sin(2 * pi * {TANK_FREQUENCY:.6e} * time)",
             f"rtankp tankp_drive inp {TANK_IMPEDANCE}", f"rtankn tankn_drive inn {TANK_IMPEDANCE}",
             "", "* STROBE AND LEVEL"]
    lines += [f"vstrobe strobe_drive 0 pulse(0 {vdd} {STROBE_DELAY - 25e-12:.4e} 50p 50p "
              f"{STROBE_PERIOD / 2 - 50e-12:.4e} {STROBE_PERIOD:.4e})", "rstrobe strobe_drive strobe 50"]
    for bit in range(7):
        lines += [f"vlevel{bit} level{bit}_drive 0 {((code >> bit) & 1) * vdd}", f"rlevel{bit} level{bit}_drive level{bit} 1k"]
    lines += ["", "* COMPARATOR AND LOAD",
              "xcmp vdd 0 inp inn ib_cmp strobe level0 level1 level2 level3 level4 level5 level6 ok amp_cmp",
              "xload_ok ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24"]

    # The detector needs more than one strobe period to follow a step of the amplitude (down at every
    # corner, up as well at ss), so a trial decides on its second strobe, or its third after a step
    # down. The low end of the bracket comes first and the high end second, and the rest bisect it, so
    # no step falls by more than a quarter of the bracket.
    last_read = STROBE_DELAY + READ_AFTER + STROBE_PERIOD * (3 * TRIALS - 2)
    control = ["", ".options method=trap", ".control", "set num_threads=1",
               f"let low = {low:.6f}", f"let high = {high:.6f}", "let amp = low", "let trial = 0", "let index = 1",
               f"stop when time = {STROBE_DELAY + READ_AFTER + STROBE_PERIOD:.6e}",
               f"tran {STEP:.4e} {last_read:.6e} 0 {STEP:.4e}",
               f"while trial < {TRIALS}",
               "  let last = length(time) - 1",
               "  let okv = v(ok)[last]",
               "  echo trial $&trial $&amp $&okv",
               f"  if okv > {vdd / 2}",
               "    let high = amp",
               "  else",
               "    let low = amp",
               "  end",
               "  let trial = trial + 1",
               "  let previous = amp",
               "  let amp = (low + high) / 2",
               "  if trial < 1.5",
               "    let amp = high",
               "  end",
               "  alter @venvelope[dc] = amp",
               "  let index = index + 2",
               "  if amp < previous",
               "    let index = index + 1",
               "  end",
               f"  if trial < {TRIALS}",
               f"    let tnext = {STROBE_DELAY + READ_AFTER:.6e} + {STROBE_PERIOD:.6e} * index",
               "    stop when time = $&tnext",
               "    resume",
               "  end",
               "end"]
    if record:
        control.append("wrdata edges.data v(strobe) v(ok)")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def corner_header(header, vdd, temp=None):
    """The corner's header with its supply, and its temperature when one is given, replaced."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise AmpError(f"cannot read the header {header}: {error}") from None
    kept = [line for line in text.splitlines() if not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if temp is not None:
        kept = [line for line in kept if not re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
        kept.append(f".temp {temp}")
    kept.append(f".param vdd={vdd}")
    return "\n".join(kept) + "\n"


def run_ngspice(folder, text):
    """Run one deck in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    # signoff writes this file only for deck benches; without it the kit bins multi-finger devices on their total width
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise AmpError(f"cannot run ngspice in {folder}: {error}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                        r"Unable to open|no such vector|could not find", line)]
    if done.returncode or bad:
        raise AmpError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
    return log


def bisect(folder, code, *, header, netlist, vdd, common_mode, record=False):
    """Bisect the trip amplitude of one code. A bracket that misses the trip moves and widens.
    Returns (trip, half width, run folder)."""
    level = comparator.levels(vdd)[code]
    low, high = level * (1 - BRACKET), level * (1 + BRACKET)
    for attempt in range(RETRIES):
        run = Path(folder) / f"code{code}_{attempt}"
        log = run_ngspice(run, trip_deck(code, low, high, header=header, netlist=netlist, vdd=vdd,
                                         common_mode=common_mode, record=record))
        trials = [(amplitude, passed) for _, amplitude, passed in parse_trials(log, vdd)]
        if len(trials) != TRIALS:
            raise MeasureError(f"code {code}: {len(trials)} decisions read, expected {TRIALS}")
        (_, bottom_passed), (_, top_passed) = trials[0], trials[1]
        if top_passed and not bottom_passed:
            trip, half_width = trip_point(trials)
            return trip, half_width, run
        # The next bracket overlaps the last by a quarter, so a trip on its edge is not missed.
        width = high - low
        low, high = (high - width / 4, high + width * 3 / 4) if not top_passed else (low - width * 3 / 4, low + width / 4)
    raise MeasureError(f"code {code}: no bracket held the trip after {RETRIES} runs (last {low:.4f} to {high:.4f} V)")


def measure_trips(folder, codes, *, header, netlist, vdd, temp=None, common_mode, parallel=2):
    """Trip amplitude (V diff peak) of each code on the transistor comparator and bias block, with a tank
    stand-in at common_mode. vdd, and temp when given, replace the header's. Raises on any failure."""
    codes = list(codes)
    if not codes:
        raise AmpError("no code to measure")
    for code in codes:
        comparator.fraction(code)
    if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
        raise AmpError(f"parallel must be a positive integer, not {parallel!r}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise AmpError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    local_header = folder / "header.spice"
    local_header.write_text(corner_header(header, vdd, temp))

    def one(code):
        trip, _, _ = bisect(folder, code, header=local_header.resolve(), netlist=Path(netlist).resolve(), vdd=vdd,
                            common_mode=common_mode)
        return code, trip

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return dict(pool.map(one, sorted(set(codes))))


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = float(need("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise AmpError(f"{path} is missing")

    def trip(self, code):
        trip, half_width, run = bisect(self.folder, code, header=self.header, netlist=self.netlist, vdd=self.vdd,
                                       common_mode=TANK_COMMON, record=True)
        waves = measure.read_columns(run / "edges.data", ["strobe", "ok"])
        time, strobe = waves["strobe"]
        _, ok = waves["ok"]
        return trip, half_width, decision_delays(time, strobe, ok, self.vdd)


def main():
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        levels = comparator.levels(bench.vdd)
        # The fine step is taken across the eight codes of the top coarse tap, so that no coarse join falls
        # inside it.
        top = comparator.LEVELS - 1
        codes = {"low": 0, "group_start": top + 1 - comparator.FINE_CODES, "top": top}
        trips, delays, offsets = {}, [], []
        for name, code in codes.items():
            trip, half_width, found = bench.trip(code)
            trips[name] = trip
            delays += list(found)
            offsets.append(trip - levels[code])
            print(f"trip_{name}_v = {trip:.5f}")
            print(f"code_{name} = {code}")
            print(f"resolution_{name}_mv = {half_width * 1e3:.3f}")
        fine = (trips["top"] - trips["group_start"]) / (comparator.FINE_CODES - 1)
        typical = comparator.AMPLITUDE_TYPICAL * bench.vdd / comparator.VDD_NOMINAL
        print(f"fine_step_mv = {fine * 1e3:.3f}")
        print(f"fine_step_pct = {100 * fine / typical:.4f}")
        print(f"offset_mv = {worst(offsets) * 1e3:.2f}")
        print(f"decide_ns = {max(delays) * 1e9:.3f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (AmpError, MeasureError, comparator.LevelError) as error:
        print(f"amp bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
