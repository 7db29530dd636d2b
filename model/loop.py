"""Closed loop at one corner, run as the sign-off benches `loop` and `power`."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, measure
from model.measure import MeasureError
from model.pll import ModelError

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice", "spice/montail.spice"]
STAND_INS = ["benches/montail_behavioural.spice"]

F_TARGET = 3.2e9
F_REF = 100e6
T_REF = 1 / F_REF
N = 32
TAIL_CODE = 4                 # until model/presets.py gives a calibrated code
CUR_CODE = 4
START_OFFSET = 500e-12        # reference lags feedback by this at the first compared edge
PHASE_STEP = 100e-12
LOCK_LIMIT = 50e-12
WINDOW = 20                   # reference cycles judged at the end of the settling run
CHECK_CYCLES = 10
MODEL_CYCLES = 25
STEP = 6.25e-12               # 50 steps a VCO cycle
FB_STEP = 100e-12             # behavioural runs, where fb_clk is the fastest signal
SETTLE_RUN = 3.6e-6           # after the pump is enabled; the zero R C1 is 0.88 us
FULL_RUN = 1.2e-6
TUNE_STOP = 25e-9
PRE_STOP = 27e-9
START_UP = 15e-9              # oscillator and divider settled, from the pre-runs
PRIMING_LAG = 500e-12         # lag of the priming reference edge, whose falling edge releases the PFD
TUNE_SPAN = 0.05
VCTRL_LOW = 0.35              # pump window
KVCO_GUESS = 55e6
BAND_STEP_GUESS = 27e6
POWER_RUN = 60e-9             # after the pump is enabled; the loop starts in lock
POWER_WINDOW = 40e-9          # whole reference periods, the last of the run
CLOCK_START_CORNERS = {"ff"}  # corners whose operating point needs the divider clock held low
KICK_CURRENT = 8e-3           # start-up pulse across the tank, about 0.3 V on its 1.3 pF
KICK_DELAY = 50e-12
KICK_WIDTH = 40e-12


class LoopError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"${name} is not set; run this bench through signoff (make sim BENCH=loop)")
    return value


def vector(name):
    return name if "#" in name or "(" in name else f"v({name})"


# SUBCIRCUIT PORTS

def subckt_ports(text, cell):
    """Ports of `.subckt cell` in a netlist text, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port and port.lower() != "params:"]
            if not ports:
                raise LoopError(f"subcircuit {cell} has no ports")
            return ports
    raise LoopError(f"no subcircuit {cell} in the netlist")


def instance_line(name, cell, ports, nets):
    """Instance with each port on the net of its own name unless nets maps it elsewhere (vss on 0)."""
    unknown = set(nets) - set(ports)
    if unknown:
        raise LoopError(f"{cell} has no port {', '.join(sorted(unknown))}")
    nodes = [nets.get(port, "0" if port == "vss" else port) for port in ports]
    return f"{name} {' '.join(nodes)} {cell}"


# DECKS

class Bench:
    def __init__(self, folder, corner=None):
        self.folder = Path(folder)
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.corner = corner or need("SIGNOFF_CORNER")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LoopError(f"{path} is missing")
        self.assemblies = [ROOT / name for name in ASSEMBLIES]
        self.stand_ins = [ROOT / name for name in STAND_INS]
        for path in self.assemblies + self.stand_ins:
            if not path.is_file():
                raise LoopError(f"{path} is missing")
        self.sources = self.netlist.read_text() + "\n" + "\n".join(path.read_text() for path in self.assemblies)
        self.codes = preset_codes(self.corner)
        self.cpu = 0.0
        self.runs = 0
        self.reruns = 0
        self.running = {}

    def instance(self, name, cell, **nets):
        return instance_line(name, cell, subckt_ports(self.sources, cell), nets)

    def controls(self, band, extra=None):
        vdd = self.vdd
        tail, cur = self.codes["tail"], self.codes["cur"]
        bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
        bits |= {f"tail{bit}": (tail >> bit) & 1 for bit in range(3)}
        bits |= {f"cur{bit}": (cur >> bit) & 1 for bit in range(3)}
        bits |= {f"amp_level{bit}": 0 for bit in range(7)}
        bits |= {"fallback": int(self.codes["fallback"]), "pd": 0, "amp_strobe": 0} | (extra or {})
        lines = ["", "* SUPPLY AND STATIC CONTROLS", f"vdd vdd 0 {vdd}"]
        for name, level in bits.items():
            lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} 1k"]
        return lines

    def includes(self, title, files):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        return lines + [f'.include "{path}"' for path in files]

    def control_block(self, stop, saves, step=STEP):
        # A node shunt would also find the ff operating point, but it leaks the charge nodes that ngspice builds
        # for the varactor model and moves the tuning by several bands.
        return ["", *blocks.TRANSIENT_OPTIONS, ".control", "set num_threads=1",
                "save " + " ".join(map(vector, saves)),
                f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}",
                "wrdata waves.data " + " ".join(map(vector, saves)), "quit", ".endc", ".end"]

    def oscillator_deck(self, band, vctrl, stop):
        """The oscillator with its real loads (comparator, divider, converters) and vctrl from a source."""
        vdd = self.vdd
        files = [path for path in self.assemblies if path.name != "montail.spice"]
        lines = self.includes("montail oscillator tuning", files) + self.controls(band)
        lines += [f"vctrl vctrl_drive 0 {vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]
        lines += ["", "* OSCILLATOR AND ITS LOADS",
                  "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
                  self.instance("xvco", "vco", outp="tankp", outn="tankn"),
                  self.instance("xamp", "amp_cmp", inp="tankp", inn="tankn", strobe="amp_strobe", ok="amp_ok",
                                **{f"level{bit}": f"amp_level{bit}"
                                   for bit in range(7) if f"level{bit}" in subckt_ports(self.sources, "amp_cmp")}),
                  "xquad vdd 0 tankp tankn ib_cml ip in qp qn quad_div"]
        for pin, (positive, negative) in {"ck0": ("ip", "in"), "ck90": ("qp", "qn"), "ck180": ("in", "ip"),
                                          "ck270": ("qn", "qp")}.items():
            lines.append(self.instance(f"xconv_{pin}", "cml2cmos", inp=positive, inn=negative, out=pin))
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        lines += ["rib_cp vdd ib_cp 35k"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]
        lines += ["", "* KICK", kick_source("tankp", "tankn"), f".ic v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
        return "\n".join(lines + self.control_block(stop, ("tankp", "tankn"))) + "\n"

    def deck(self, band, vctrl, stop, reference=None, enable_at=None, saves=(), outputs=0, fit=None):
        """Whole PLL. reference lists the first reference edges, or is None for a reference held low; fit holds the
        behavioural oscillator's parameters and puts the stand-in top in place of the transistor one."""
        vdd = self.vdd
        behavioural = fit is not None
        files = self.stand_ins if behavioural else self.assemblies
        lines = self.includes("montail closed loop", files) + self.controls(band, {"vctrl_hold": 0, "out_en": outputs})

        lines += ["", "* PUMP ENABLE"]
        if enable_at is None:
            lines += ["vcp_en cp_en_drive 0 0"]
        else:
            lines += [f"vcp_en cp_en_drive 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {vdd})"]
        lines += ["rcp_en cp_en_drive cp_en 1k"]

        lines += ["", "* REFERENCE"]
        lines += wrap("vref ref_drive 0 " + reference_source(reference, vdd, stop)) + ["rref ref_drive ref 50"]

        lines += ["", "* PLL AND LOADS"]
        top = self.instance("x1", "montail")
        if behavioural:
            top += " " + " ".join(f"{key}={value:.6g}" for key, value in fit.items())
        lines += wrap(top)
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07"]
        lines += ["xload_fb fb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
                  "xload_near near 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24",
                  "xload_ok amp_ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24"]

        # The tank starts from a kick, and the filter's capacitors from the preset vctrl.
        lines += ["", "* PRESET", f".ic v(vctrl)={vctrl:.6f} v(x1.xlf.filter_zero)={vctrl:.6f}"]
        if not behavioural:
            # A noiseless divider would stay at its balanced operating point, so it starts 20 mV off it.
            lines += [kick_source("x1.tankp", "x1.tankn"), f".ic v(x1.ip)={vdd - 0.23:.4f} v(x1.in)={vdd - 0.25:.4f}"]
            # At ff the TSPC divider's clock starts low, as the converter's clamp leaves it after power-down.
            # With its clock at the converter's bias point the divider's dynamic nodes leave the ff operating
            # point without a solution, while at tt the same start has none.
            if self.corner in CLOCK_START_CORNERS:
                lines += [".ic v(x1.ck0_raw)=0"]
        step = FB_STEP if behavioural else STEP
        return "\n".join(lines + self.control_block(stop, saves, step)) + "\n"

    # RUNS

    def start(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text(blocks.SPICEINIT)
        log = open(folder / "ngspice.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        self.running[process.pid] = process
        return name, folder, process, log

    def finish(self, job):
        """Wait for one run, charge its CPU time, and fail on any error in its log."""
        name, folder, process, log = job
        _, status, usage = os.wait4(process.pid, 0)
        self.running.pop(process.pid, None)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        seconds = usage.ru_utime + usage.ru_stime
        self.cpu += seconds
        self.runs += 1
        text = (folder / "ngspice.log").read_text(errors="replace")
        # With KLU a start now and then runs a varactor gate out of range of the kit model's cosh within one Newton
        # step, so such a deck is run once more with the default solver, as the block runs do.
        deck = (folder / "deck.sp").read_text()
        if "out of range for cosh" in text and ".options klu" in deck:
            self.reruns += 1
            return seconds + self.finish(self.start(name, deck.replace(".options klu", "")))
        check_log(text, process.returncode, folder)
        return seconds

    def stop(self):
        """Ends the runs still going when the bench fails."""
        for process in self.running.values():
            process.kill()
            process.wait()
        self.running = {}

    def simulate(self, name, text, saves):
        job = self.start(name, text)
        self.finish(job)
        return measure.read_columns(job[1] / "waves.data", list(saves))


def kick_source(positive, negative):
    """A current pulse across the tank, which starts at its operating point. An .ic across the tank drove about
    120 mA into the coil, and in the femtosecond steps of that start KLU's solve could put a Newton iterate out
    of range of the varactor model's cosh."""
    return f"ikick {positive} {negative} pulse(0 {KICK_CURRENT} {KICK_DELAY:.3e} 20p 20p {KICK_WIDTH:.3e})"


def wrap(line, width=110):
    words, lines = line.split(), []
    current = words[0]
    for word in words[1:]:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += " " + word
    return lines + [current]


def reference_source(edges, vdd, stop):
    """A clock with 50 ps edges whose rising 50% points fall at the given edges and every period after the last
    one, or a reference held low for None."""
    if edges is None:
        return "0"
    times = list(edges)
    while times[-1] + T_REF < stop:
        times.append(times[-1] + T_REF)
    points = []
    for edge in times:
        rise = edge - 25e-12
        points += [(rise, 0), (rise + 50e-12, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 50e-12, 0)]
    return "pwl(0 0 " + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def check_log(text, code, folder):
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                         r"Unable to open|no such vector|could not find|singular", line)]
    if code or bad:
        raise LoopError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(code)])[0].strip()}")


def preset_codes(corner):
    try:
        from model import presets
    except ImportError:
        return {"cur": CUR_CODE, "tail": TAIL_CODE, "band": None, "fallback": False}
    chosen = presets.preset(corner)
    return {"cur": chosen.cur, "tail": chosen.tail, "band": chosen.band, "fallback": bool(chosen.fallback)}


# MEASUREMENTS

def tank_frequency(waves, positive, negative):
    """Frequency of the differential tank voltage over the second half of the run."""
    time, high = waves[positive]
    _, low = waves[negative]
    return measure.frequency(measure.crossings(time, high - low, 0.0, "rise"), time[-1] / 2)


def cycle_counts(tank_edges, fb_edges):
    """VCO cycles (rising tank crossings) in each interval between consecutive feedback edges."""
    tank_edges, fb_edges = np.asarray(tank_edges, float), np.asarray(fb_edges, float)
    if len(fb_edges) < 2:
        raise MeasureError(f"only {len(fb_edges)} feedback edges, so no feedback period to count")
    if len(tank_edges) == 0 or tank_edges[0] > fb_edges[0] or tank_edges[-1] < fb_edges[-1]:
        raise MeasureError("the tank edges do not span the feedback edges")
    counts = np.searchsorted(tank_edges, fb_edges[1:]) - np.searchsorted(tank_edges, fb_edges[:-1])
    return counts


def count_error(counts, n=N):
    counts = np.asarray(counts)
    if len(counts) == 0:
        raise MeasureError("no feedback periods counted")
    return int(np.max(np.abs(counts - n)))


def period_means(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), np.asarray(edges, float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges do not lie inside the waveform")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 401)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
    return np.array(means)


def corrects(errors, vctrl_means, cycles=CHECK_CYCLES):
    """True when vctrl, averaged over a reference period, has moved the way that cancels the first error by
    the end of `cycles` reference cycles, and the error has shrunk. vctrl_means[0] is the period before the
    first compared edge. A positive error (feedback late) needs a faster oscillator, so a higher vctrl."""
    errors, vctrl_means = np.asarray(errors, float), np.asarray(vctrl_means, float)
    if len(errors) < cycles + 1 or len(vctrl_means) < cycles + 1:
        raise MeasureError(f"{len(errors)} errors and {len(vctrl_means)} vctrl means, {cycles + 1} of each needed")
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so it has no sign to correct")
    moved = vctrl_means[cycles] - vctrl_means[0]
    return bool(np.sign(moved) == np.sign(errors[0]) and abs(errors[cycles]) < abs(errors[0]))


def step_response(errors, cycles=MODEL_CYCLES):
    """Response to a phase step from a run started in lock, as a share of its first error, and that error."""
    errors = np.asarray(errors, float)[:cycles]
    if len(errors) < cycles:
        raise MeasureError(f"{cycles} errors needed from the run, have {len(errors)}")
    step = float(errors[0])
    if abs(step) < 1e-12:
        raise MeasureError("the run starts without a phase step")
    return errors / step, step


def model_gap(measured, modelled, step):
    """Largest |measured - modelled| as a share of the step, in percent."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if len(measured) != len(modelled) or len(measured) == 0:
        raise MeasureError(f"{len(measured)} measured against {len(modelled)} modelled cycles")
    if step == 0:
        raise MeasureError("zero step")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


def varactor_network(c_fast, c_branch, r_branch):
    """The varactors as one slice whose gate is fed through a resistor: var_c from vctrl to the gate, var_cmim
    and var_r from the gate to ground. It has the fitted load (c_fast, and c_branch through r_branch) on vctrl,
    and the oscillator follows the voltage across var_c. Without a branch the gate is tied down by 1 ohm."""
    if c_fast <= 0 or c_branch < 0 or r_branch < 0:
        raise MeasureError("the varactor load needs a positive c_fast and no negative branch")
    if c_branch == 0 or r_branch == 0:
        return {"var_c": c_fast, "var_cmim": c_fast, "var_r": 1.0}
    tau = r_branch * c_branch
    total = c_fast + c_branch
    cmim = c_fast * total / c_branch
    return {"var_c": total, "var_cmim": cmim, "var_r": tau / (total + cmim)}


def edge_time(time, value, low, high, after):
    """10 to 90% rise time of the first rising edge after `after`."""
    starts = measure.crossings(time, value, low, "rise")
    ends = measure.crossings(time, value, high, "rise")
    starts = starts[starts > after]
    if not len(starts):
        raise MeasureError("no rising edge to time")
    ends = ends[ends > starts[0]]
    if not len(ends):
        raise MeasureError("a rising edge does not finish")
    return float(ends[0] - starts[0])


# TUNING

def tank_frequencies(bench, points):
    """Tank frequency of the oscillator deck at each (band, vctrl), three runs at a time."""
    found = {}
    for index in range(0, len(points), 3):
        jobs = []
        for band, vctrl in points[index:index + 3]:
            name = f"tune_b{band}_v{vctrl * 1e3:.0f}"
            jobs.append((band, vctrl, bench.start(name, bench.oscillator_deck(band, vctrl, TUNE_STOP))))
        for band, vctrl, job in jobs:
            bench.finish(job)
            waves = measure.read_columns(job[1] / "waves.data", ["tankp", "tankn"])
            found[band, vctrl] = tank_frequency(waves, "tankp", "tankn")
    return found


def tune(bench, vmid, start=None):
    """Band with the oscillator nearest 3.2 GHz at vmid, from three bands at a time."""
    band, tried = 16 if start is None else start, {}
    for attempt in range(4):
        codes = [code for code in (band - 1, band, band + 1) if 0 <= code <= 31 and code not in tried]
        if not codes:
            break
        tried |= {code: f for (code, _), f in tank_frequencies(bench, [(code, vmid) for code in codes]).items()}
        # Higher codes add capacitance, so frequency falls with the code.
        below = [code for code, f in tried.items() if f < F_TARGET]
        above = [code for code, f in tried.items() if f >= F_TARGET]
        if below and above and min(below) - max(above) == 1:
            break
        nearest = min(tried, key=lambda code: abs(tried[code] - F_TARGET))
        band = min(31, max(0, int(round(nearest + (tried[nearest] - F_TARGET) / max(band_step(tried), 1e6)))))
    return min(tried, key=lambda code: abs(tried[code] - F_TARGET)), tried


def band_step(tried):
    codes = sorted(tried)
    if len(codes) < 2:
        return BAND_STEP_GUESS
    return (tried[codes[0]] - tried[codes[-1]]) / (codes[-1] - codes[0])


# PRE-RUN

def prerun(bench, band, guess, outputs=0):
    """Two whole-deck runs without reference, at vctrl either side of the guess and at once. They give KVCO
    at the lock point with every block attached, the vctrl that puts the oscillator on 3.2 GHz, and the first
    compared feedback edge at that vctrl, interpolated between the runs. The first run also gives the
    feedback edge and the divider chain's delay."""
    vdd = bench.vdd
    saves = ("fb_clk", "x1.tankp", "x1.tankn", "x1.ip", "x1.in", "x1.ck0_raw") + tuple(f"x1.xfb.clock{stage}" for stage in range(1, 5))
    voltages = [guess - TUNE_SPAN, guess + TUNE_SPAN]
    jobs = [bench.start(f"prerun_v{vctrl * 1e3:.0f}", bench.deck(band, vctrl, PRE_STOP, saves=saves, outputs=outputs))
            for vctrl in voltages]
    runs = []
    for job in jobs:
        bench.finish(job)
        waves = measure.read_columns(job[1] / "waves.data", list(saves))
        time, fb = waves["fb_clk"]
        runs.append((waves, tank_frequency(waves, "x1.tankp", "x1.tankn"), measure.crossings(time, fb, vdd / 2, "rise")))
    freq = np.array([run[1] for run in runs])
    kvco, offset = np.polyfit(voltages, freq, 1)
    if kvco <= 0:
        raise LoopError(f"the oscillator does not tune: {freq[0] / 1e9:.5f} to {freq[-1] / 1e9:.5f} GHz over "
                        f"{voltages[0]:.3f} to {voltages[-1]:.3f} V")
    vctrl = min(vdd - VCTRL_LOW, max(VCTRL_LOW, (F_TARGET - offset) / kvco))

    waves, _, edges = runs[0]
    chosen = first_edge(edges)
    same = []
    for _, _, edges in runs:
        if len(edges) == 0 or np.min(np.abs(edges - chosen)) > 1e-9:
            raise LoopError("the pre-runs do not share their first feedback edge after start-up")
        same.append(edges[np.argmin(np.abs(edges - chosen))])
    slope, intercept = np.polyfit(voltages, same, 1)

    time, fb = waves["fb_clk"]
    # The TSPC divider acts on the falling edge of ck0_raw, so the chain is traced stage by stage as the model
    # bench traces it.
    try:
        delay, _ = blocks.chain_delay({name[3:] if name.startswith("x1.") else name: wave for name, wave in waves.items()}, vdd)
    except blocks.BlockError as error:
        raise LoopError(str(error)) from None
    return {"first": slope * vctrl + intercept, "vctrl": vctrl, "found": kvco * vctrl + offset, "kvco": kvco,
            "voltages": voltages, "freq": list(freq), "fb_rise": edge_time(time, fb, 0.1 * vdd, 0.9 * vdd, chosen - T_REF / 2),
            "div_delay": delay}


def behavioural_prerun(bench, band, vctrl, fit):
    """First compared feedback edge of the stand-in, from a run without reference."""
    waves = bench.simulate("prerun_behavioural", bench.deck(band, vctrl, PRE_STOP, saves=("fb_clk",), fit=fit), ("fb_clk",))
    time, fb = waves["fb_clk"]
    return first_edge(measure.crossings(time, fb, bench.vdd / 2, "rise"))


def first_edge(edges):
    """First feedback edge after start-up with another a period before it, for the reference's priming edge."""
    edges = np.asarray(edges, float)
    for index in range(1, len(edges)):
        if edges[index] > START_UP and abs(edges[index] - edges[index - 1] - T_REF) < 0.1 * T_REF:
            return float(edges[index])
    raise MeasureError(f"no feedback edge after {START_UP * 1e9:.0f} ns follows another by a period ({len(edges)} edges)")


# BLOCKS

def measure_blocks(bench, band, vctrl, kvco):
    """Pump gain from pulses and the PFD's reset, then the filter and vctrl's load, through model/blocks.py."""
    args = (bench.folder / "blocks", bench.header, bench.netlist, bench.vdd)
    try:
        pump, seconds = blocks.pump_pulses(*args, vctrl)
        bench.cpu += seconds
        icp = (pump["icp_up"] + pump["icp_dn"]) / 2
        loads, seconds = vctrl_loads(*args, band, bench.codes, vctrl, icp, kvco)
        bench.cpu += seconds
    except blocks.BlockError as error:
        raise LoopError(str(error)) from None
    return pump | loads


def vctrl_loads(workdir, header, netlist, vdd, band, codes, vctrl, icp, kvco):
    """Filter, oscillator and pump on vctrl, fitted as the model bench fits them."""
    return blocks.filter_values(workdir, header, netlist, vdd, band, codes["tail"], codes["cur"], vctrl, icp, kvco,
                                fallback=codes["fallback"])


# LOCK

def placement(first, offset):
    """The pump's enable time and the reference edges for a run whose first compared feedback edge is first.

    The PFD stays in reset until the first reference falling edge after cp_en rises. So the pump is enabled a
    quarter period before the falling edge of a priming reference edge, which comes a period before the first
    compared edge and PRIMING_LAG behind the feedback edge there. The release falls midway between the priming edge and
    the first compared edge, and the feedback edges of start-up find the PFD cleared."""
    return first - 3 * T_REF / 4, [first - T_REF + PRIMING_LAG, first + offset]


def paired_errors(waves, vdd, enable_at):
    time, ref = waves["ref"]
    _, fb = waves["fb_clk"]
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    return measure.phase_errors(ref_edges[ref_edges > enable_at], fb_edges, T_REF)


def full_lock(bench, band, pre, offset=START_OFFSET, length=FULL_RUN, saves=("ref", "fb_clk", "vctrl"), outputs=0):
    """Whole transistor loop from the start error. The outputs stay gated off while the loop settles, as the
    control logic holds them until lock."""
    enable_at, ref_first = placement(pre["first"], offset)
    stop = enable_at + length
    waves = bench.simulate("lock", bench.deck(band, pre["vctrl"], stop, ref_first, enable_at, saves, outputs), saves)
    times, errors = paired_errors(waves, bench.vdd, enable_at)
    if len(errors) < 5:
        raise LoopError(f"only {len(errors)} reference edges were paired with feedback edges")
    return times, errors, enable_at, waves


def settled_figures(errors, window=WINDOW):
    """Largest error, mean error and drift of the mean over the last `window` errors. The drift is the magnitude
    of the change in mean from the `window` errors before them, so it needs twice `window` errors."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 2 * window:
        raise MeasureError(f"{2 * window} errors needed to judge the settling, have {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is nan or inf")
    last, before = errors[-window:], errors[-2 * window:-window]
    return {"phase_error": float(np.max(np.abs(last))), "static_error": float(np.mean(last)),
            "drift": float(abs(np.mean(last) - np.mean(before)))}


def report_settling(bench, times, errors, enable_at, waves, run):
    if len(errors) < 2 * WINDOW + 5:
        raise LoopError(f"only {len(errors)} reference edges were paired with feedback edges in the {run} run")
    figures = settled_figures(errors)
    settle = measure.settling_time(times, errors, LOCK_LIMIT, enable_at)
    np.savetxt(bench.folder / "phase_error.txt", np.column_stack([times, errors]), header="ref edge (s), fb minus ref (s)")
    after = (times[-1] - enable_at - settle) / T_REF if settle is not None else 0
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"start_error_signed_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_ps = {figures['phase_error'] * 1e12:.2f}")
    print(f"static_error_ps = {figures['static_error'] * 1e12:.2f}")
    print(f"drift_ps = {figures['drift'] * 1e12:.2f}")
    print(f"settle_us = {(settle if settle is not None else times[-1] - enable_at) * 1e6:.4f}")
    print(f"settled = {int(settle is not None and after >= WINDOW)}")
    print(f"run_us = {(times[-1] - enable_at) * 1e6:.3f}")
    _, vc = waves["vctrl"]
    print(f"vctrl_final_v = {vc[-1]:.4f}")
    print(f"# {run} run: start_error_ps, phase_error_ps, static_error_ps (mean of the last 20 cycles), drift_ps "
          "(change of that mean from the 20 cycles before), settle_us, settled, vctrl_final_v")


STEP_SAVES = ("ref", "fb_clk", "vctrl", "x1.tankp", "x1.tankn")


def start_steps(bench, band, pre):
    """Two transistor runs started in lock with a phase step of each sign. They need only the pre-runs, so they
    start before the block runs. Returns the running jobs and the pump's enable time."""
    enable_at, _ = placement(pre["first"], 0.0)
    jobs = []
    # The reference moves earlier for a positive step, so the feedback edge lags it. Both runs go to their 25th
    # compared edge, so that half their difference cancels the drift they share from the start.
    for sign, name, cycles in ((1, "step_plus", MODEL_CYCLES - 1), (-1, "step_minus", MODEL_CYCLES - 1)):
        _, ref_first = placement(pre["first"], -sign * PHASE_STEP)
        stop = pre["first"] + (cycles + 0.3) * T_REF
        jobs.append(bench.start(name, bench.deck(band, pre["vctrl"], stop, ref_first, enable_at, STEP_SAVES)))
    return jobs, enable_at


def two_runs(bench, band, pre, values, kvco, tried, step_jobs, enable_at):
    """The settling run on the behavioural oscillator and dividers, beside the two transistor runs, which are
    already running."""
    vdd = bench.vdd
    fit = {"f_lock": pre["found"], "v_lock": pre["vctrl"], "kvco": kvco, "band_lock": band,
           "band_step": band_step(tried), **varactor_network(values["c_var_fast"], values["c_var_branch"], values["r_var_branch"]),
           "div_delay": pre["div_delay"],
           "fb_sharpness": 2 * math.atanh(0.8) * N / (2 * math.pi * pre["found"] * pre["fb_rise"])}
    for key, value in fit.items():
        print(f"fit_{key} = {value:.6g}")
    first = behavioural_prerun(bench, band, pre["vctrl"], fit)

    settle_enable, settle_ref = placement(first, START_OFFSET)
    settle_saves = ("ref", "fb_clk", "vctrl")
    settle_stop = settle_enable + SETTLE_RUN
    settle_deck = bench.deck(band, pre["vctrl"], settle_stop, settle_ref, settle_enable, settle_saves,
                             fit=fit)

    jobs = [bench.start("settling", settle_deck)] + list(step_jobs)
    seconds = {job[0]: bench.finish(job) for job in jobs}

    waves = measure.read_columns(bench.folder / "settling" / "waves.data", list(settle_saves))
    times, errors = paired_errors(waves, vdd, settle_enable)
    report_settling(bench, times, errors, settle_enable, waves, "settling (behavioural oscillator and dividers)")

    steps = {}
    for name in ("step_plus", "step_minus"):
        steps[name] = read_step(bench.folder / name / "waves.data", STEP_SAVES, vdd, enable_at)
        times, errors, counts, means = (steps[name][key] for key in ("times", "errors", "counts", "means"))
        np.savetxt(bench.folder / f"{name}_error.txt", np.column_stack([times, errors]),
                   header="ref edge (s), fb minus ref (s)")
        print(f"{name}_start_error_ps = {errors[0] * 1e12:.2f}")
        print(f"{name}_error_10_ps = {errors[CHECK_CYCLES] * 1e12:.2f}")
        print(f"{name}_vctrl_move_mv = {(means[-1] - means[0]) * 1e3:.3f}")
        print(f"{name}_count_error = {count_error(counts)}")
        print(f"{name}_correction_ok = {int(steps[name]['ok'])}")

    print(f"count_error = {max(count_error(step['counts']) for step in steps.values())}")
    print(f"correction_ok = {int(all(step['ok'] for step in steps.values()))}")
    print("# step_plus and step_minus runs (whole transistor loop started in lock): count_error, correction_ok")

    plus, minus = steps["step_plus"]["errors"], steps["step_minus"]["errors"]
    common = (plus[:CHECK_CYCLES + 1] + minus[:CHECK_CYCLES + 1]) / 2
    print(f"common_error_start_ps = {common[0] * 1e12:.2f}")
    print(f"common_error_10_ps = {common[-1] * 1e12:.2f}")
    print("# common error: half the sum of the two runs, which the steps cancel out of")
    return seconds, plus, minus, fit


def read_step(path, saves, vdd, enable_at):
    """Errors, VCO cycle counts over the first ten feedback periods, and vctrl's mean over each reference period
    of a run started in lock."""
    waves = measure.read_columns(path, list(saves))
    times, errors = paired_errors(waves, vdd, enable_at)
    time, tankp = waves["x1.tankp"]
    _, tankn = waves["x1.tankn"]
    _, fb = waves["fb_clk"]
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > enable_at][:CHECK_CYCLES + 1]
    counts = cycle_counts(measure.crossings(time, tankp - tankn, 0.0, "rise"), fb_edges)
    _, vc = waves["vctrl"]
    ref_edges = np.concatenate([[times[0] - T_REF], times])
    means = period_means(time, vc, ref_edges[:CHECK_CYCLES + 2])
    return {"times": times, "errors": errors, "counts": counts, "means": means, "ok": corrects(errors, means)}


def half_difference(plus, minus, cycles=MODEL_CYCLES):
    """Half the difference of the plus and minus step runs over their first `cycles` errors. A drift that both
    runs share from the start cancels, and what is left is the response to a step of that half size."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    if len(plus) < cycles or len(minus) < cycles:
        raise MeasureError(f"{cycles} errors needed from each step run, have {len(plus)} and {len(minus)}")
    half = (plus[:cycles] - minus[:cycles]) / 2
    if half[0] <= 0:
        raise MeasureError("the plus run does not start later than the minus run, so the steps have the wrong signs")
    return half


def compare_model(bench, values, kvco, pre, plus, minus, band, step):
    from model import pll

    corner = fitted_corner(bench, values, kvco, pre, band, step)
    measured, size = step_response(half_difference(plus, minus), MODEL_CYCLES)
    modelled = pll.phase_step_response(corner, size, MODEL_CYCLES) / size
    gap = model_gap(measured, modelled, 1.0)
    corner.to_json(bench.folder / "corner.json")
    np.savetxt(bench.folder / "model_step.txt", np.column_stack([measured * size, modelled * size]),
               header="half the difference of the step_plus and step_minus runs, and the model's response to the same step (s)")
    print(f"model_step_ps = {size * 1e12:.2f}")
    print(f"model_error_pct = {gap:.2f}")
    print("# model_error_pct: half the difference of the step_plus and step_minus runs over 25 reference cycles "
          "against the model fitted to this corner's block runs")
    return corner


def fitted_corner(bench, values, kvco, pre, band, step):
    from model import pll

    vdd = bench.vdd
    # Only the lock band bears on a phase step. The others follow the tuning runs' mean band step.
    at_vmid = pre["found"] + kvco * (vdd / 2 - pre["vctrl"])
    bands = [at_vmid - step * (code - band) for code in range(32)]
    return pll.Corner(name=bench.corner, vdd=vdd, vmid=vdd / 2, icp_up=values["icp_up"], icp_dn=values["icp_dn"],
                      r=values["r"], c1=values["c1"], c2=values["c2_filter"] + values["c_pump"], kvco=kvco,
                      t_reset=values["t_reset"],
                      div_delay=pre["div_delay"], bands_tail=bands, bands_fallback=bands,
                      c_var_fast=values["c_var_fast"], c_var_branch=values["c_var_branch"],
                      r_var_branch=values["r_var_branch"])


def mean_supply(time, current, start, stop):
    """Mean current that the supply delivers from start to stop. The source's current is negative while it
    delivers power."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][-1] - time[inside][0] < 0.99 * (stop - start):
        raise LoopError(f"the supply current does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def power(bench, band, pre):
    """Supply power with the loop started in lock and every output enabled and loaded."""
    saves = ("ref", "fb_clk", "vdd#branch")
    times, errors, enable_at, waves = full_lock(bench, band, pre, 0.0, POWER_RUN, saves, outputs=1)
    time, current = waves["vdd#branch"]
    end = time[-1]
    average = mean_supply(time, current, end - POWER_WINDOW, end)
    # Each half of the window is two whole reference periods; they differ where the supply has not settled.
    first = mean_supply(time, current, end - POWER_WINDOW, end - POWER_WINDOW / 2)
    second = mean_supply(time, current, end - POWER_WINDOW / 2, end)
    print(f"total_mw = {average * bench.vdd * 1e3:.3f}")
    print(f"supply_ma = {average * 1e3:.3f}")
    print(f"supply_drift_pct = {(second - first) / average * 100:.3f}")
    print(f"phase_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--power", action="store_true", help="supply power in lock with the outputs enabled")
    mode.add_argument("--full", action="store_true", help="whole transistor lock from the start error (about an hour of CPU)")
    args = parser.parse_args(argv)
    bench = None
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        vmid = bench.vdd / 2
        band, tried = tune(bench, vmid, bench.codes["band"])
        print(f"band_code = {band}")
        if bench.codes["band"] is not None:
            print(f"preset_band_code = {bench.codes['band']}")
        print(f"cur_code = {bench.codes['cur']}")
        print(f"tail_code = {bench.codes['tail']}")
        print(f"fallback = {int(bench.codes['fallback'])}")
        print(f"band_freq_ghz = {tried[band] / 1e9:.6f}")
        print(f"band_step_mhz = {band_step(tried) / 1e6:.2f}")
        guess = min(bench.vdd - VCTRL_LOW - TUNE_SPAN, max(VCTRL_LOW + TUNE_SPAN, vmid + (F_TARGET - tried[band]) / KVCO_GUESS))
        pre = prerun(bench, band, guess, outputs=int(args.power))
        kvco = pre["kvco"]
        print(f"vctrl_preset_v = {pre['vctrl']:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"div_delay_ps = {pre['div_delay'] * 1e12:.1f}")
        print(f"fb_rise_ps = {pre['fb_rise'] * 1e12:.1f}")
        print(f"cpu_tuning_s = {bench.cpu:.1f}")
        if args.power:
            power(bench, band, pre)
            print(f"cpu_s = {bench.cpu:.1f}")
            print(f"reruns_without_klu = {bench.reruns}")
            return 0
        if args.full:
            times, errors, enable_at, waves = full_lock(bench, band, pre)
            report_settling(bench, times, errors, enable_at, waves, "full (whole transistor loop)")
            print(f"cpu_s = {bench.cpu:.1f}")
            print(f"runs = {bench.runs}")
            print(f"reruns_without_klu = {bench.reruns}")
            return 0

        step_jobs, enable_at = start_steps(bench, band, pre)
        before = bench.cpu
        values = measure_blocks(bench, band, pre["vctrl"], kvco)
        print(f"icp_up_ua = {values['icp_up'] * 1e6:.3f}")
        print(f"icp_dn_ua = {values['icp_dn'] * 1e6:.3f}")
        print(f"t_reset_ps = {values['t_reset'] * 1e12:.1f}")
        print(f"r_kohm = {values['r'] / 1e3:.3f}")
        print(f"c1_pf = {values['c1'] * 1e12:.3f}")
        print(f"c2_filter_pf = {values['c2_filter'] * 1e12:.4f}")
        print(f"c_pump_pf = {values['c_pump'] * 1e12:.4f}")
        print(f"c_vco_pf = {values['c_vco'] * 1e12:.4f}")
        print(f"c2_at_crossover_pf = {values['c2'] * 1e12:.4f}")
        print(f"c_var_fast_pf = {values['c_var_fast'] * 1e12:.4f}")
        print(f"c_var_branch_pf = {values['c_var_branch'] * 1e12:.4f}")
        print(f"r_var_branch_kohm = {values['r_var_branch'] / 1e3:.2f}")
        print(f"cpu_blocks_s = {bench.cpu - before:.1f}")
        seconds, plus, minus, fit = two_runs(bench, band, pre, values, kvco, tried, step_jobs, enable_at)
        print(f"cpu_settling_s = {seconds['settling']:.1f}")
        print(f"cpu_step_plus_s = {seconds['step_plus']:.1f}")
        print(f"cpu_step_minus_s = {seconds['step_minus']:.1f}")
        compare_model(bench, values, kvco, pre, plus, minus, band, fit["band_step"])
        print(f"cpu_s = {bench.cpu:.1f}")
        print(f"runs = {bench.runs}")
        print(f"reruns_without_klu = {bench.reruns}")
    except (LoopError, MeasureError, ModelError) as error:
        if bench is not None:
            bench.stop()
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
