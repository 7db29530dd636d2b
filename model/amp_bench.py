"""Trip amplitudes, fine step, step error and stress of the amplitude comparator at one corner, run as the sign-off bench `amp`."""

import math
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
STEP = 12.5e-12                # 25 steps a tank cycle
START = 40e-9                  # first strobe
STROBE_WIDTH = 4e-9
READ_AFTER = 3.5e-9            # strobe edge to the read of ok, and to the next amplitude
TRIAL_PERIOD = 25e-9           # the hold node is back within 0.05 mV 20 ns after the strobe falls
FINE_SETTLE = 40e-9            # threshold after a change of the fine bits alone
COARSE_SETTLE = 100e-9         # threshold after a change of a coarse bit
FIRST_BRACKET = 0.03           # share of the level on each side of the first code's bracket
RESOLUTION = 0.3e-3            # V, half width at which a bisection stops
RETRIES = 3                    # bracket moves within one transient
STEP_DOWN = 0.08               # largest downward amplitude step of calibration
STEP_HOLD = 40e-9              # last strobe at the high amplitude to the step, as the logic does
WAIT = 160e-9                  # the logic's 16-cycle wait after each change
STEPPED_TRIALS = 10
STEPPED_GRID = 0.6e-3          # V, first gallop and final width of the stepped trials
STRESS_VDD = 1.89
STRESS_TEMP = -40
STRESS_AMPLITUDE = 1.95        # V diff peak, the largest that calibration allows at 1.89 V and -40 C
STRESS_COMMON = 0.80
STRESS_SETTLE = 20e-9
STRESS_STOP = 70e-9
PORTS = ["vdd", "vss", "inp", "inn", "ib_cmp", "strobe"] + [f"level{bit}" for bit in range(7)] + ["ok"]


class AmpError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise AmpError(f"${name} is not set; run this bench through signoff (make sim BENCH=amp)")
    return value


# MEASUREMENTS

TRIAL = re.compile(r"^trial\s+([hs]\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNBRACKETED = re.compile(r"^unbracketed\s+(\S+)", re.MULTILINE)


def parse_trials(text, vdd):
    """Every `trial` line that ngspice echoed, as {tag: [(amplitude, passed)]} in the order run. A tag is h
    (amplitude held) or s (stepped down to it) and the code. The reads must come later and later in time."""
    found = UNBRACKETED.search(text)
    if found:
        raise MeasureError(f"{found[1]}: no bracket held the trip after {RETRIES} moves")
    trials, last_time = {}, -1.0
    for line in text.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise MeasureError(f"garbled trial line: {line.strip()!r}")
        try:
            amplitude, ok, time = float(match[3]), float(match[4]), float(match[5])
            int(float(match[2]))
        except ValueError:
            raise MeasureError(f"garbled trial line: {line.strip()!r}") from None
        if not all(np.isfinite([amplitude, ok, time])) or amplitude <= 0:
            raise MeasureError(f"trial line out of range: {line.strip()!r}")
        # A decision must have settled to a rail by the read.
        if 0.2 * vdd < ok < 0.8 * vdd:
            raise MeasureError(f"ok at {ok:.3f} V is neither high nor low: {line.strip()!r}")
        # A transient that ended early would repeat its last time point.
        if time <= last_time + STROBE_WIDTH:
            raise MeasureError(f"trial read at {time * 1e9:.2f} ns, not after the last one: {line.strip()!r}")
        last_time = time
        trials.setdefault(match[1], []).append((amplitude, ok > vdd / 2))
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


# STRESS

KIT_TERMINALS = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__pfet_01v8": 4,
                 "sky130_fd_pr__pfet_01v8_lvt": 4, "sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__res_high_po_0p35": 3,
                 "sky130_fd_pr__res_high_po_0p69": 3, "sky130_fd_pr__cap_mim_m3_1": 2}


def cell_devices(text, cell, ports):
    """Kit devices of one subcircuit as (name, nets), its pins renamed by ports and its inner nets prefixed
    with the instance (xcmp.net). Continuation lines are joined."""
    lines = measure.netlist_lines(text)
    body, pins, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            pins, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            body.append(words)
    if pins is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if sorted(pins) != sorted(ports):
        raise MeasureError(f"{cell} has pins {pins}, the bench connects {sorted(ports)}")
    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        if model not in KIT_TERMINALS:
            raise MeasureError(f"{words[0]}: {model} is not a kit device this bench knows")
        if len(nets) != KIT_TERMINALS[model]:
            raise MeasureError(f"{words[0]}: {len(nets)} terminals on {model}")
        devices.append((words[0], [ports[net] if net in ports else f"xcmp.{net}" for net in nets]))
    if not devices:
        raise MeasureError(f"{cell} holds no kit device")
    return devices


def worst_terminal_voltage(waves, devices):
    """Largest voltage across any two terminals of one device. waves maps a net to its samples, and the
    ground net 0 may be left out. Returns (volts, device, (net, net))."""
    worst = (-1.0, None, None)
    for name, nets in devices:
        traces = []
        for net in nets:
            if net == "0":
                traces.append(0.0)
            elif net in waves:
                traces.append(np.asarray(waves[net], float))
            else:
                raise MeasureError(f"net {net} of {name} was not recorded")
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                value = float(np.max(np.abs(np.asarray(traces[first] - traces[second]))))
                if value > worst[0]:
                    worst = (value, name, (nets[first], nets[second]))
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


# DECK

def level_bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def fine_step(vdd):
    return comparator.AMPLITUDE_TYPICAL * vdd / comparator.VDD_NOMINAL * comparator.FINE_STEP


class Program:
    """The control section of one transient: held bisections of codes in turn, each bracket predicted from
    the last code's offset, and the stepped trials after a held code. Every event waits for its time."""

    def __init__(self, vdd, first_code):
        self.vdd = vdd
        self.code = first_code
        self.lines = ["let offset = 0", f"let tnext = {START:.6e}", f"stop when time = {START - 1e-9:.6e}"]
        self.length = START + 10e-9
        self.first = True

    def strobe(self, tag, counter):
        """Strobe at tnext, read ok, echo the trial and set passed."""
        vdd = self.vdd
        return ["  stop when time = $&tnext", "  resume", f"  alter @vstrobe[dc] = {vdd}",
                f"  let tread = tnext + {READ_AFTER:.6e}", "  stop when time = $&tread", "  resume",
                "  let last = length(time) - 1", "  let okv = v(ok)[last]", "  let tnow = time[last]",
                f"  echo trial {tag} $&{counter} $&amp $&okv $&tnow",
                "  let passed = 0", f"  if okv > {vdd / 2}", "    let passed = 1", "  end"]

    def release(self):
        return [f"  let tfall = tnext + {STROBE_WIDTH:.6e}", "  stop when time = $&tfall", "  resume",
                "  alter @vstrobe[dc] = 0", f"  let tnext = tnext + {TRIAL_PERIOD:.6e}"]

    def held(self, code, previous=None):
        """Bisect the trip of code with the amplitude held from one strobe to the next."""
        levels = comparator.levels(self.vdd)
        level = levels[code]
        if previous is None:
            half = FIRST_BRACKET * level
        else:
            half = min(FIRST_BRACKET * level, 2 * fine_step(self.vdd) + 0.02 * abs(level - levels[previous]))
        settle = 0.0
        if code != self.code:
            settle = COARSE_SETTLE if code >> 3 != self.code >> 3 else FINE_SETTLE
        tag = f"h{code}"
        lines = ["", f"* HELD CODE {code}"]
        if code != self.code:
            lines += [f"alter @vlevel{bit}[dc] = {value * self.vdd}" for bit, value in enumerate(level_bits(code))]
        lines += [f"let tnext = tnext + {settle:.6e}",
                  f"let low = {level:.6f} + offset - {half:.6f}", f"let high = {level:.6f} + offset + {half:.6f}",
                  "let amp = low", "alter @venvelope[dc] = amp", "let trial = 0", "let moves = 0", "let done = 0",
                  "while done < 0.5"]
        lines += self.strobe(tag, "trial")
        # A bracket whose low end passes or whose high end fails moves by three quarters of its width.
        lines += ["  let width = high - low",
                  "  if trial < 0.5", "    if passed > 0.5",
                  "      let high = low + width / 4", "      let low = high - width",
                  "      let moves = moves + 1", "      let trial = -1", "    end",
                  "  else", "    if trial < 1.5", "      if passed < 0.5",
                  "        let low = high - width / 4", "        let high = low + width",
                  "        let moves = moves + 1", "        let trial = -1", "      end",
                  "    else", "      if passed > 0.5", "        let high = amp", "      else", "        let low = amp",
                  "      end", "    end", "  end",
                  "  let trial = trial + 1",
                  "  let amp = (low + high) / 2",
                  "  if trial < 0.5", "    let amp = low", "  end",
                  "  if trial > 0.5", "    if trial < 1.5", "      let amp = high", "    end", "  end",
                  "  if trial > 1.5", f"    if high - low < {2 * RESOLUTION:.6e}", "      let done = 1", "    end", "  end",
                  f"  if moves > {RETRIES - 0.5}", f"    echo unbracketed {tag}", "    let done = 1", "  end",
                  "  alter @venvelope[dc] = amp"]
        lines += self.release()
        lines += ["end", f"let offset = (low + high) / 2 - {level:.6f}", "let held_low = low", "let held_high = high"]
        self.lines += lines
        trials = 2 * (RETRIES + 1) + math.ceil(math.log2(max(2 * half / (2 * RESOLUTION), 2))) + 1
        self.length += settle + trials * TRIAL_PERIOD
        self.code = code

    def stepped(self, code):
        """Trials that each hold 8% above the amplitude, step down to it and decide after the logic's wait.
        The first is at the held trip. They gallop outwards from it until they hold the trip, then halve the
        bracket to the grid."""
        if code != self.code:
            raise AmpError(f"stepped trials of code {code} must follow its held bisection")
        tag = f"s{code}"
        lines = ["", f"* STEPPED CODE {code}",
                 f"let gallop = {STEPPED_GRID:.6e}", "let minpass = 1e3", "let maxfail = -1e3",
                 "let amp = (held_low + held_high) / 2", "let strial = 0", "let done = 0",
                 "while done < 0.5",
                 f"  alter @venvelope[dc] = amp * {1 + STEP_DOWN}",
                 f"  let tstep = tnext - {TRIAL_PERIOD:.6e} + {STEP_HOLD:.6e}", "  stop when time = $&tstep", "  resume",
                 "  alter @venvelope[dc] = amp",
                 f"  let tnext = tstep + {WAIT:.6e}"]
        lines += self.strobe(tag, "strial")
        lines += ["  if passed > 0.5", "    if amp < minpass", "      let minpass = amp", "    end",
                  "  else", "    if amp > maxfail", "      let maxfail = amp", "    end", "  end",
                  "  let strial = strial + 1",
                  "  if minpass > 100", "    let amp = maxfail + gallop", "    let gallop = gallop * 2",
                  "  else", "    if maxfail < -100", "      let amp = minpass - gallop", "      let gallop = gallop * 2",
                  "    else", "      let amp = (minpass + maxfail) / 2",
                  f"      if minpass - maxfail < {1.01 * STEPPED_GRID:.6e}", "        let done = 1", "      end", "    end", "  end",
                  f"  if strial > {STEPPED_TRIALS - 0.5}", "    let done = 1", "  end"]
        lines += self.release()
        lines += ["end"]
        self.lines += lines
        self.length += STEPPED_TRIALS * (STEP_HOLD + WAIT)

    def control(self, record):
        stop = self.length + 50e-9
        text = ["", ".options method=trap", ".control", "set num_threads=1"] + self.lines[:3]
        text += [f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}"] + self.lines[3:]
        if record:
            text.append("wrdata edges.data v(strobe) v(ok)")
        text += ["quit", ".endc", ".end"]
        return text


def bench_lines(*, header, netlist, vdd, common_mode, code, amplitude, strobe):
    """Supply, bias, tank stand-in, strobe and level sources and the comparator with its load."""
    lines = ["* montail amplitude comparator", f'.include "{header}"', f'.include "{netlist}"',
             "", "* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
             # The other bias outputs see resistors in place of their diodes.
             "rib_vco vdd ib_vco 8k", "rib_cp vdd ib_cp 40k", "rib_cml ib_cml 0 7k",
             "", "* TANK STAND-IN",
             f"venvelope envelope 0 dc {amplitude:.6f}",
             f"btankp tankp_drive 0 v = {common_mode} + v(envelope) / 2 * sin(2 * pi * {TANK_FREQUENCY:.6e} * time)",
             f"btankn tankn_drive 0 v = {common_mode} - v(envelope) / 2 * sin(2 * pi * {TANK_FREQUENCY:.6e} * time)",
             f"rtankp tankp_drive inp {TANK_IMPEDANCE}", f"rtankn tankn_drive inn {TANK_IMPEDANCE}",
             "", "* STROBE AND LEVEL",
             # The source steps when the control section alters it, and the RC gives the edge about 110 ps.
             f"vstrobe strobe_step 0 {strobe}", "rstrobe_edge strobe_step strobe_drive 100",
             "cstrobe_edge strobe_drive 0 0.5p", "rstrobe strobe_drive strobe 50"]
    for bit, value in enumerate(level_bits(code)):
        lines += [f"vlevel{bit} level{bit}_drive 0 {value * vdd}", f"rlevel{bit} level{bit}_drive level{bit} 1k"]
    lines += ["", "* COMPARATOR AND LOAD",
              "xcmp vdd 0 inp inn ib_cmp strobe level0 level1 level2 level3 level4 level5 level6 ok amp_cmp",
              "xload_ok ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24"]
    return lines


def trips_deck(plan, *, header, netlist, vdd, common_mode, record=False):
    """One transient over plan, a list of (code, stepped) in order of measurement."""
    if not plan:
        raise AmpError("no code to measure")
    first = plan[0][0]
    program = Program(vdd, first)
    previous = None
    for code, stepped in plan:
        program.held(code, previous)
        if stepped:
            program.stepped(code)
        previous = code
    level = comparator.levels(vdd)[first]
    lines = bench_lines(header=header, netlist=netlist, vdd=vdd, common_mode=common_mode, code=first,
                        amplitude=level * (1 - FIRST_BRACKET), strobe="dc 0")
    return "\n".join(lines + program.control(record)) + "\n"


def stress_deck(*, header, netlist, nets):
    """The top code at the stress amplitude with the strobe running, every net of the cell recorded."""
    vdd = STRESS_VDD
    strobe = f"pulse(0 {vdd} 10n 1p 1p {STROBE_WIDTH:.4e} {TRIAL_PERIOD:.4e})"
    lines = bench_lines(header=header, netlist=netlist, vdd=vdd, common_mode=STRESS_COMMON,
                        code=comparator.LEVELS - 1, amplitude=STRESS_AMPLITUDE, strobe=strobe)
    saved = " ".join(f"v({net})" for net in nets)
    lines += ["", ".options method=trap", ".control", "set num_threads=1", f"save {saved}",
              f"tran {STEP:.4e} {STRESS_STOP:.6e} {STRESS_SETTLE:.6e} {STEP:.4e}", f"wrdata stress.data {saved}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


# MEASUREMENT

def run_trips(folder, plan, *, header, netlist, vdd, common_mode, record=False):
    """Run one transient over plan and return its trials by tag."""
    log = run_ngspice(folder, trips_deck(plan, header=header, netlist=netlist, vdd=vdd, common_mode=common_mode,
                                         record=record))
    trials = parse_trials(log, vdd)
    for code, stepped in plan:
        for tag in [f"h{code}"] + ([f"s{code}"] if stepped else []):
            if tag not in trials:
                raise MeasureError(f"{folder}: no trial of {tag}")
    return trials


def split(codes, parts):
    """Codes in rising order, dealt into at most parts runs of neighbouring codes."""
    codes = sorted(set(codes))
    parts = min(parts, len(codes))
    size, extra = divmod(len(codes), parts)
    runs, start = [], 0
    for index in range(parts):
        end = start + size + (1 if index < extra else 0)
        runs.append(codes[start:end])
        start = end
    return runs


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

    def one(run):
        index, group = run
        trials = run_trips(folder / f"trips{index}", [(code, False) for code in group], header=local_header.resolve(),
                           netlist=Path(netlist).resolve(), vdd=vdd, common_mode=common_mode)
        return {code: trip_point(trials[f"h{code}"])[0] for code in group}

    found = {}
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        for result in pool.map(one, enumerate(split(codes, parallel))):
            found.update(result)
    return found


# BENCH

TOP_GROUP = (120, 127)         # fine step near the stress level
LOW_GROUP = (16, 23)           # fine step near the lowest fallback amplitude, at ss
STEP_CODE = 120


def delays_of(folder, vdd):
    waves = measure.read_columns(Path(folder) / "edges.data", ["strobe", "ok"])
    time, strobe = waves["strobe"]
    _, ok = waves["ok"]
    return decision_delays(time, strobe, ok, vdd)


def stress(folder, *, header, netlist):
    """Worst voltage across two terminals of any device of the comparator at the stress amplitude, 1.89 V
    and -40 C. Returns (volts, device, nets)."""
    ports = {port: port for port in PORTS} | {"vss": "0"}
    devices = cell_devices(Path(netlist).read_text(), "amp_cmp", ports)
    nets = sorted({net for _, names in devices for net in names} - {"0"})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    local_header = folder / "header.spice"
    local_header.write_text(corner_header(header, STRESS_VDD, STRESS_TEMP))
    run_ngspice(folder, stress_deck(header=local_header.resolve(), netlist=Path(netlist).resolve(), nets=nets))
    columns = measure.read_columns(folder / "stress.data", nets)
    return worst_terminal_voltage({net: value for net, (_, value) in columns.items()}, devices)


def main():
    try:
        folder = Path(need("SIGNOFF_DIR"))
        header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
        vdd = float(need("SIGNOFF_VDD"))
        for path in (header, netlist):
            if not path.is_file():
                raise AmpError(f"{path} is missing")
        plans = {"top": [(TOP_GROUP[0], True), (TOP_GROUP[1], False)],
                 "low": [(LOW_GROUP[0], False), (LOW_GROUP[1], False)]}

        def run(name):
            if name == "stress":
                return stress(folder / "stress", header=header, netlist=netlist)
            trials = run_trips(folder / name, plans[name], header=header, netlist=netlist, vdd=vdd,
                               common_mode=TANK_COMMON, record=True)
            return trials, delays_of(folder / name, vdd)

        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip(["top", "low", "stress"], pool.map(run, ["top", "low", "stress"])))

        levels = comparator.levels(vdd)
        trips, offsets, delays = {}, [], []
        for name in ("top", "low"):
            trials, found = results[name]
            delays += list(found)
            for code, _ in plans[name]:
                trip, half_width = trip_point(trials[f"h{code}"])
                trips[code] = trip
                offsets.append(trip - levels[code])
                print(f"trip_{code}_v = {trip:.5f}")
                print(f"resolution_{code}_mv = {half_width * 1e3:.3f}")

        typical = comparator.AMPLITUDE_TYPICAL * vdd / comparator.VDD_NOMINAL
        steps = {}
        for name, (first, last) in (("top", TOP_GROUP), ("low", LOW_GROUP)):
            steps[name] = (trips[last] - trips[first]) / (last - first)
            print(f"fine_step_{name}_mv = {steps[name] * 1e3:.3f}")
        print(f"fine_step_pct = {100 * max(steps.values()) / typical:.4f}")

        trials, _ = results["top"]
        held, held_half = trip_point(trials[f"h{STEP_CODE}"])
        stepped, stepped_half = trip_point(trials[f"s{STEP_CODE}"])
        print(f"held_trip_v = {held:.5f}")
        print(f"stepped_trip_v = {stepped:.5f}")
        print(f"stepped_trials = {len(trials[f's{STEP_CODE}'])}")
        print(f"step_error_pct = {100 * abs(stepped - held) / held:.4f}")
        print(f"step_resolution_pct = {100 * (held_half + stepped_half) / held:.4f}")

        print(f"offset_mv = {worst(offsets) * 1e3:.2f}")
        print(f"decide_ns = {max(delays) * 1e9:.3f}")
        volts, device, nets = results["stress"]
        print(f"stress_v = {volts:.4f}")
        print(f"stress_amplitude_v = {STRESS_AMPLITUDE:.3f}")
        print(f"worst terminal pair at the stress amplitude: {device} {nets[0]} to {nets[1]}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (AmpError, MeasureError, comparator.LevelError) as error:
        print(f"amp bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
