import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError
from model.presets import PRESETS

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice"]

F_TARGET = 3.2e9
STEP = 6.25e-12               # 50 steps a cycle at 3.2 GHz
SETTLE = 8e-9                 # start-up and bias settling before amplitude, stress and phase are read
QUICK_SETTLE = 5e-9           # the same before a frequency alone is read
WINDOW = 2.5e-9               # measured span, about 8 cycles
PUMP_MARGIN = 0.35            # pump window is this far inside the rails
KVCO_SPAN = 0.1               # half the vctrl step of each KVCO slope
STRESS_LIMIT = 1.95
FINE_STEP = 0.003             # stand-in fine step while the comparator's levels are not in the tree
PARALLEL = 2
CODES = range(8)
KICK = 0.25                   # start-up kick on the tank

# Ports of the loads, by the name of each subcircuit pin.
LOAD_NETS = {
    "vdd": "vdd", "vss": "0", "inp": "tankp", "inn": "tankn", "ib_cmp": "ib_cmp", "strobe": "amp_strobe",
    "ok": "amp_ok", "ib_cml": "ib_cml", "pd": "pd", "ip": "ip", "in": "in", "qp": "qp", "qn": "qn",
}
# Currents leaving each tail node into its resonator: the coil, the tail bank and the wire.
RESONATOR_CURRENTS = {
    side: [f"l.xvco.xl2{side}.l1#branch", f"@c.xvco.xl2{side}.c1[i]", f"@c.xvco.xcore.cw{side}s[i]"]
    + [f"@c.xvco.xtail{side}.{cap}.c1[i]" for cap in ("xcfix", "xc0", "xc1", "xc2")]
    for side in ("n", "p")
}
KIT_TERMINALS = {
    "sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4, "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__cap_mim_m3_1": 2, "sky130_fd_pr__cap_var_lvt": 3,
    "sky130_fd_pr__res_high_po": 3,
}


class VcoError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise VcoError(f"${name} is not set; run this bench through signoff (signoff sim CONFIG vco)")
    return value


# NETLIST

def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def device_terminals(library, top, nets, prefix=""):
    """Every kit device under subcircuit top, flattened: (instance path, [hierarchical nets])."""
    if top not in library:
        raise VcoError(f"subcircuit {top} is not in the netlist")
    ports, body = library[top]
    if len(nets) != len(ports):
        raise VcoError(f"{prefix or top}: {len(nets)} nets for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return local.get(name, f"{prefix}{name}")

    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        cell = positional[-1]
        pins = positional[:-1]
        if cell in KIT_TERMINALS:
            if len(pins) != KIT_TERMINALS[cell]:
                raise VcoError(f"{prefix}{words[0]}: {len(pins)} pins on {cell}")
            devices.append((f"{prefix}{words[0]}", [net(pin) for pin in pins]))
        elif cell.startswith("sky130_fd_pr__"):
            raise VcoError(f"{prefix}{words[0]}: kit device {cell} has no terminal count here")
        else:
            devices += device_terminals(library, cell, [net(pin) for pin in pins], f"{prefix}{words[0]}.")
    return devices


def stress(waves, devices, start=None):
    """Largest voltage between any two terminals of one device over the waveform. Returns (volts, device, nets)."""
    worst = (-1.0, None, None)
    for name, nets in devices:
        traces = []
        for node in nets:
            if node == "0":
                traces.append(None)
                continue
            if node not in waves:
                raise MeasureError(f"node {node} of {name} is not in the waveform")
            time, value = waves[node]
            if start is not None:
                value = value[time >= start]
            traces.append(value)
        length = max((len(trace) for trace in traces if trace is not None), default=0)
        if length == 0:
            raise MeasureError(f"{name} has no samples in the window")
        traces = [np.zeros(length) if trace is None else trace for trace in traces]
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                value = float(np.max(np.abs(traces[first] - traces[second])))
                if value > worst[0]:
                    worst = (value, name, (nets[first], nets[second]))
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


# WAVEFORM MEASUREMENTS

def rising_edges(time, value, start):
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} rising zero crossings after {start * 1e9:.2f} ns; the oscillator is not running")
    return edges


def oscillation(time, value, start):
    """Frequency and peak amplitude of a differential tank voltage over whole cycles after start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = rising_edges(time, value, start)
    frequency = measure.frequency(edges)
    inside = (time >= edges[0]) & (time <= edges[-1])
    amplitude = (np.max(value[inside]) - np.min(value[inside])) / 2
    return frequency, amplitude


def phasor(time, value, frequency, start, cycles, harmonic=1):
    """Complex amplitude of one harmonic by Fourier projection over whole cycles of frequency from start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if frequency <= 0 or cycles < 1:
        raise MeasureError(f"no projection over {cycles} cycles at {frequency} Hz")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"{cycles} cycles from {start * 1e9:.3f} ns run past the waveform")
    points = 64 * harmonic * cycles
    grid = start + np.arange(points) * (stop - start) / points
    sample = np.interp(grid, time, value)
    return 2 * np.mean(sample * np.exp(-2j * math.pi * harmonic * frequency * (grid - start)))


def tail_phase(time, voltage, current, fundamental, start, cycles):
    """Phase in degrees of the tail node's 2f0 voltage against the 2f0 current that the devices drive into it.
    Positive (inductive) when the resonator sits above 2f0."""
    volts = phasor(time, voltage, fundamental, start, cycles, 2)
    amps = phasor(time, current, fundamental, start, cycles, 2)
    if abs(amps) == 0 or abs(volts) == 0:
        raise MeasureError("no 2f0 content to take a phase from")
    return math.degrees(np.angle(volts / amps))


# COVERAGE

def overlap_pct(low, high):
    """Least overlap of adjacent bands as a share of their step. low and high are each band's frequency at the
    bottom and top of the pump window, by band code; a higher code is a lower frequency."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if len(low) != len(high) or len(low) < 2:
        raise MeasureError(f"{len(low)} and {len(high)} band ends do not make adjacent pairs")
    if np.any(high <= low):
        raise MeasureError("a band's top is not above its bottom, so the frequency does not rise with vctrl")
    centre = (low + high) / 2
    steps = centre[:-1] - centre[1:]
    if np.any(steps <= 0):
        band = int(np.nonzero(steps <= 0)[0][0])
        raise MeasureError(f"band {band + 1} is not below band {band}")
    shares = 100 * (high[1:] - low[:-1]) / steps
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst


# CALIBRATION RULE

def level_code(amplitude, levels):
    """The comparator DAC code that a binary search finds: the highest level the amplitude still exceeds."""
    levels = list(levels)
    if len(levels) != 128:
        raise MeasureError(f"{len(levels)} comparator levels, expected 128")
    code = 0
    for bit in reversed(range(7)):
        trial = code | (1 << bit)
        if amplitude > levels[trial]:
            code = trial
    return code


def tail_code(amplitudes, fallback, levels, margin=1):
    """Tail code by the logic's rule, or None for fallback: every code is tested at the fallback level plus the
    margin, and the middle of the longest run of passing codes wins (the lower run on a tie)."""
    amplitudes = list(amplitudes)
    if len(amplitudes) != 8:
        raise MeasureError(f"{len(amplitudes)} tail amplitudes, expected 8")
    test = level_code(fallback, levels) + margin
    if test > 127:
        return None, test
    passing = [amplitude > levels[test] for amplitude in amplitudes]
    best, start = (0, 0), None
    for code, ok in enumerate(passing + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            if code - start > best[0]:
                best = (code - start, start)
            start = None
    if best[0] == 0:
        return None, test
    length, first = best
    return first + (length - 1) // 2, test


def stand_in_levels(fallback):
    """Uniform ladder with the stand-in fine step, with the fallback amplitude a third of a step above a level."""
    base = fallback * (1 - FINE_STEP / 3) - 64 * FINE_STEP * fallback
    return [base + code * FINE_STEP * fallback for code in range(128)]


def comparator_levels(vdd):
    """The comparator's levels and stress-safe code, or None where its model is not in the tree yet."""
    try:
        from model import comparator
    except ImportError:
        return None, None
    return list(comparator.levels(vdd)), int(comparator.STRESS_CODE)


# DECK

def code_bits(name, code, width):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


class Setting:
    def __init__(self, band, cur, tail, fallback, vctrl):
        self.band, self.cur, self.tail, self.fallback, self.vctrl = band, cur, tail, fallback, vctrl

    def name(self):
        mode = "fb" if self.fallback else f"t{self.tail}"
        return f"b{self.band}_c{self.cur}_{mode}_v{self.vctrl:.3f}"


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.corner = need("SIGNOFF_CORNER")
        for path in [self.header, self.netlist] + [ROOT / name for name in ASSEMBLIES]:
            if not path.is_file():
                raise VcoError(f"{path} is missing")
        text = self.netlist.read_text() + "\n" + "\n".join((ROOT / name).read_text() for name in ASSEMBLIES)
        self.library = subcircuits(text)
        for cell in ("vco", "bias", "amp_cmp", "quad_div", "cml2cmos"):
            if cell not in self.library:
                raise VcoError(f"subcircuit {cell} is not in the netlist")
        self.devices = device_terminals(self.library, "vco", self.vco_nets(), "xvco.")
        self.stress_nodes = sorted({node for _, nets in self.devices for node in nets} - {"0"})
        self.runs = 0

    def vco_nets(self):
        ports = self.library["vco"][0]
        nets = {"vss": "0", "outp": "tankp", "outn": "tankn"}
        return [nets.get(port, port) for port in ports]

    def load(self, instance, cell, extra):
        nets = []
        for port in self.library[cell][0]:
            level = re.fullmatch(r"level(\d)", port)
            if level:
                nets.append(f"amp_level{level.group(1)}")
            elif port in extra:
                nets.append(extra[port])
            elif port in LOAD_NETS:
                nets.append(LOAD_NETS[port])
            else:
                raise VcoError(f"no net for port {port} of {cell}")
        return f"{instance} {' '.join(nets)} {cell}"

    def controls(self, setting):
        levels = {f"amp_level{bit}": 0 for bit in range(7)}
        return (code_bits("band", setting.band, 5) | code_bits("tail", setting.tail, 3) | code_bits("cur", setting.cur, 3)
                | levels | {"fallback": int(setting.fallback), "pd": 0, "amp_strobe": 0})

    def deck(self, settings, stop, start, saves):
        vdd = self.vdd
        lines = ["* montail vco with its loads", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in ASSEMBLIES]

        lines += ["", "* SUPPLY AND STATIC CONTROLS", f"vdd vdd 0 {vdd}"]
        for name, level in self.controls(settings[0]).items():
            lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} 1k"]
        lines += [f"vctrl vctrl_drive 0 {settings[0].vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]

        lines += ["", "* OSCILLATOR AND ITS LOADS", "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
                  "xvco " + " ".join(self.vco_nets()) + " vco",
                  self.load("xamp", "amp_cmp", {}),
                  self.load("xquad", "quad_div", {}),
                  self.load("xconv0", "cml2cmos", {"inp": "ip", "inn": "in", "out": "ck0"}),
                  self.load("xconv90", "cml2cmos", {"inp": "qp", "inn": "qn", "out": "ck90"}),
                  self.load("xconv180", "cml2cmos", {"inp": "in", "inn": "ip", "out": "ck180"}),
                  self.load("xconv270", "cml2cmos", {"inp": "qn", "inn": "qp", "out": "ck270"})]
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        lines += ["rib_cp vdd ib_cp 35k"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]

        # A kick of more than about 0.3 V stalls the first steps under HSPICE compatibility mode.
        lines += ["", "* KICK", f".ic v(tankp)={vdd / 2 + KICK:.4f} v(tankn)={vdd / 2 - KICK:.4f} v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]

        # Each setting is a fresh start-up in the same session, which saves parsing the kit again.
        vectors = " ".join(saves)
        lines += ["", ".options klu", "", ".control", "set num_threads=1", "option method=trap", f"save {vectors}"]
        for index, setting in enumerate(settings):
            if index:
                lines += [f"alter v{name} dc = {level * vdd}" for name, level in self.controls(setting).items()]
                lines += [f"alter vctrl dc = {setting.vctrl:.6f}"]
            lines += [f"tran {STEP / 2:.4e} {stop:.6e} {start:.6e} {STEP:.4e}", f"wrdata waves{index}.data {vectors}", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, settings, full=False):
        """One ngspice session that starts the oscillator once for each setting."""
        saves = ["v(tankp)", "v(tankn)"]
        names = ["tankp", "tankn"]
        if full:
            extra = [node for node in self.stress_nodes if node not in names]
            saves += [f"v({node})" for node in extra]
            names += extra
            for side, vectors in RESONATOR_CURRENTS.items():
                for index, vector in enumerate(vectors):
                    saves.append(vector)
                    names.append(f"ires_{side}{index}")
        settle = SETTLE if full else QUICK_SETTLE
        stop = settle + WINDOW
        folder = self.folder / (settings[0].name() + ("_full" if full else "") + (f"_and{len(settings) - 1}" if len(settings) > 1 else ""))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(self.deck(settings, stop, settle - 2 * STEP, saves))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        self.runs += len(settings)
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                            r"Unable to open|no such vector|could not find|not available", line)]
        if done.returncode or bad:
            raise VcoError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
        results = []
        for index, setting in enumerate(settings):
            waves = measure.read_columns(folder / f"waves{index}.data", names)
            time, positive = waves["tankp"]
            _, negative = waves["tankn"]
            frequency, amplitude = oscillation(time, positive - negative, settle)
            results.append({"setting": setting, "f": frequency, "amp": amplitude, "waves": waves if full else None})
        return results

    def run_all(self, settings, full=False):
        """Settings shared out in order between the parallel sessions."""
        settings = list(settings)
        if not settings:
            return []
        size = math.ceil(len(settings) / PARALLEL)
        batches = [settings[index:index + size] for index in range(0, len(settings), size)]
        with ThreadPoolExecutor(PARALLEL) as pool:
            return [result for batch in pool.map(lambda batch: self.simulate(batch, full), batches) for result in batch]

    def judged(self, result):
        """Stress and both tail phases of a full run."""
        waves = result["waves"]
        time = waves["tankp"][0]
        edges = rising_edges(time, waves["tankp"][1] - waves["tankn"][1], SETTLE)
        phases = {}
        for side in ("n", "p"):
            current = sum(waves[f"ires_{side}{index}"][1] for index in range(len(RESONATOR_CURRENTS[side])))
            phases[side] = tail_phase(time, waves[f"xvco.{side}s"][1], current, result["f"], edges[0], len(edges) - 1)
        volts, device, nets = stress(waves, self.devices, SETTLE)
        return {"stress": volts, "device": device, "nets": nets, "phase": phases}


# SEQUENCE

def nearest_band(bench, start, cur, tail, fallback, vctrl, full=False):
    """Band nearest the target at vctrl, stepping from start by the measured slope. Returns (band, {band: result})."""
    tried, band = {}, start
    for attempt in range(5):
        tried[band], = bench.simulate([Setting(band, cur, tail, fallback, vctrl)], full)
        below = [code for code, result in tried.items() if result["f"] < F_TARGET]
        above = [code for code, result in tried.items() if result["f"] >= F_TARGET]
        if below and above and min(below) - max(above) == 1:
            break
        codes = sorted(tried)
        slope = 27e6 if len(codes) == 1 else (tried[codes[0]]["f"] - tried[codes[-1]]["f"]) / (codes[-1] - codes[0])
        # A higher code adds capacitance, so the frequency falls with the code.
        guess = min(31, max(0, int(round(band + (tried[band]["f"] - F_TARGET) / max(slope, 5e6)))))
        if guess in tried:
            guess = min(31, max(0, band + (1 if tried[band]["f"] > F_TARGET else -1)))
        if guess in tried:
            break
        band = guess
    best = min(tried, key=lambda code: abs(tried[code]["f"] - F_TARGET))
    return best, tried


def calibrate(bench, band, levels, top):
    """The logic's amplitude calibration at one band: core current, fallback level, tail code, stress check."""
    vmid = bench.vdd / 2
    tried = {}

    def core(codes):
        fresh = [code for code in codes if code not in tried]
        for code, result in zip(fresh, bench.run_all([Setting(band, code, 4, False, vmid) for code in fresh], full=True)):
            result.update(bench.judged(result))
            tried[code] = result

    def trips(code):
        if levels is None:
            return tried[code]["stress"] > STRESS_LIMIT
        return tried[code]["amp"] > top

    # Core current: the last code under the stress-safe level. The amplitude rises with the code, so the search
    # starts at the preset code and moves by pairs until the lowest tripping code has a passing code below it.
    start = min(6, PRESETS[bench.corner].cur if bench.corner in PRESETS else 3)
    core([start, start + 1])
    while True:
        tripping = [code for code in tried if trips(code)]
        if tripping:
            first = min(tripping)
            if first == 0 or first - 1 in tried:
                cur = max(0, first - 1)
                break
            core([max(0, first - 2), first - 1])
        elif max(tried) == 7:
            cur = 7
            break
        else:
            core([max(tried) + 1, min(7, max(tried) + 2)])

    for retry in range(8):
        codes = [code for code in CODES if not (code == 4 and cur in tried)]
        runs = bench.run_all([Setting(band, cur, 4, True, vmid)] + [Setting(band, cur, code, False, vmid) for code in codes], full=True)
        fallback = runs[0]
        tails = dict(zip(codes, runs[1:]))
        if 4 not in tails:
            tails[4] = tried[cur]
        for result in runs:
            result.update(bench.judged(result))
        amplitudes = [tails[code]["amp"] for code in CODES]
        ladder = levels if levels is not None else stand_in_levels(fallback["amp"])
        chosen, test = tail_code(amplitudes, fallback["amp"], ladder)
        mode = fallback if chosen is None else tails[chosen]
        tripped = (mode["stress"] > STRESS_LIMIT) if levels is None else (mode["amp"] > top)
        if not tripped or cur == 0:
            break
        cur -= 1
    return {"cur": cur, "code": chosen, "fallback": fallback, "tails": tails, "test_level": test, "core": tried}


def coverage(bench, cur, tail):
    """Band ends in both modes over the pump window. The binary bank is fitted in 1/f^2 from the single-bit bands,
    and the adjacent pair whose fitted overlap is least is then measured in each mode."""
    low, high = PUMP_MARGIN, bench.vdd - PUMP_MARGIN
    basis = [0, 1, 2, 4, 8, 16]
    runs = [Setting(band, cur, tail, False, high) for band in basis]
    runs += [Setting(31, cur, tail, False, low), Setting(0, cur, tail, True, high), Setting(31, cur, tail, True, low)]
    results = bench.run_all(runs)
    inverse = {setting_key(result["setting"]): 1 / result["f"] ** 2 for result in results}
    weights = [inverse[(2 ** bit, False, high)] - inverse[(0, False, high)] for bit in range(5)]

    def fitted(fallback, vctrl):
        anchor = (0, fallback, high) if vctrl == high else (31, fallback, low)
        offset = inverse[anchor] - sum(weights[bit] for bit in range(5) if (anchor[0] >> bit) & 1)
        return np.array([1 / math.sqrt(offset + sum(weights[bit] for bit in range(5) if (band >> bit) & 1)) for band in range(32)])

    report = {}
    for fallback in (False, True):
        f_low, f_high = fitted(fallback, low), fitted(fallback, high)
        shares = 100 * (f_high[1:] - f_low[:-1]) / ((f_low[:-1] + f_high[:-1] - f_low[1:] - f_high[1:]) / 2)
        worst = int(np.argmin(shares))
        checked = bench.run_all([Setting(worst, cur, tail, fallback, low), Setting(worst + 1, cur, tail, fallback, high)])
        f_low[worst], f_high[worst + 1] = checked[0]["f"], checked[1]["f"]
        share, pair = overlap_pct(f_low, f_high)
        report["fallback" if fallback else "tail"] = {
            "fmin": inverse[(31, fallback, low)] ** -0.5, "fmax": inverse[(0, fallback, high)] ** -0.5,
            "overlap": share, "pair": pair, "checked_pair": worst, "fitted_overlap": float(shares[worst]),
            "low": f_low.tolist(), "high": f_high.tolist()}
    return report


def setting_key(setting):
    return (setting.band, setting.fallback, setting.vctrl)


def kvco(bench, band, cur, tail, fallback):
    """Slopes over +-KVCO_SPAN about vmid and about both ends of vmid +- 0.35 V."""
    vmid = bench.vdd / 2
    centres = {"low": vmid - 0.35, "mid": vmid, "high": vmid + 0.35}
    points = sorted({round(centre + sign * KVCO_SPAN, 6) for centre in centres.values() for sign in (-1, 1)})
    results = bench.run_all([Setting(band, cur, tail, fallback, vctrl) for vctrl in points])
    curve = {round(result["setting"].vctrl, 6): result["f"] for result in results}
    slopes = {name: (curve[round(centre + KVCO_SPAN, 6)] - curve[round(centre - KVCO_SPAN, 6)]) / (2 * KVCO_SPAN)
              for name, centre in centres.items()}
    return slopes, curve


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO coverage, calibration, stress and tail tuning at one corner")
    parser.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        vmid = bench.vdd / 2
        levels, stress_code = comparator_levels(bench.vdd)
        top = levels[stress_code] if levels is not None else None

        # BAND SEARCH IN FALLBACK AT THE LOWEST CURRENT
        preset = PRESETS.get(bench.corner)
        guess = 16 if preset is None else preset.search_band if preset.search_band is not None else preset.band
        search, _ = nearest_band(bench, guess, 0, 4, True, vmid)

        # AMPLITUDE CALIBRATION
        cal = calibrate(bench, search, levels, top)
        cur, code = cal["cur"], cal["code"]
        fallback = cal["fallback"]
        tail_run = cal["tails"][4 if code is None else code]
        tail_gain = (tail_run["amp"] / fallback["amp"] - 1) * 100

        # FINAL BAND IN THE CHOSEN MODE
        chosen = fallback if code is None else tail_run
        step = 27e6
        start = min(31, max(0, int(round(search + (chosen["f"] - F_TARGET) / step))))
        final, finals = nearest_band(bench, start, cur, 4 if code is None else code, code is None, vmid, full=True)
        final_run = finals[final]
        final_run.update(bench.judged(final_run))
        mode_stress = max(chosen["stress"], final_run["stress"])
        stress_tail = tail_run["stress"] if code is None else mode_stress
        stress_fallback = fallback["stress"] if code is not None else mode_stress

        # KVCO AND COVERAGE
        slopes, curve = kvco(bench, final, cur, 4 if code is None else code, code is None)
        bands = coverage(bench, cur, 4 if code is None else code)
    except (VcoError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for mode in ("tail", "fallback"):
        print(f"fmin_{mode}_ghz = {bands[mode]['fmin'] / 1e9:.4f}")
        print(f"fmax_{mode}_ghz = {bands[mode]['fmax'] / 1e9:.4f}")
        print(f"overlap_{mode}_pct = {bands[mode]['overlap']:.1f}")
        print(f"overlap_{mode}_pair = {bands[mode]['pair']}")
        print(f"overlap_{mode}_checked_pair = {bands[mode]['checked_pair']}")
    print(f"stress_v = {max(stress_tail, stress_fallback):.3f}")
    print(f"stress_tail_v = {stress_tail:.3f}")
    print(f"stress_fallback_v = {stress_fallback:.3f}")
    for level, result in sorted(cal["core"].items()):
        print(f"amp_cur{level}_v = {result['amp']:.4f}")
        print(f"stress_cur{level}_v = {result['stress']:.3f}")
    for level in CODES:
        print(f"amp_tail{level}_v = {cal['tails'][level]['amp']:.4f}")
    print(f"amp_fallback_v = {fallback['amp']:.4f}")
    print(f"tail_gain_pct = {tail_gain:.2f}")
    print(f"cal_cur_code = {cur}")
    print(f"cal_tail_code = {4 if code is None else code}")
    print(f"cal_fallback = {int(code is None)}")
    print(f"cal_band = {search}")
    print(f"final_band = {final}")
    print(f"final_freq_ghz = {final_run['f'] / 1e9:.4f}")
    print(f"comparator_levels = {int(levels is not None)}")
    print(f"tail_phase_n_deg = {tail_run['phase']['n']:.1f}")
    print(f"tail_phase_p_deg = {tail_run['phase']['p']:.1f}")
    print(f"kvco_mhz_per_v = {slopes['mid'] / 1e6:.2f}")
    print(f"kvco_low_mhz_per_v = {slopes['low'] / 1e6:.2f}")
    print(f"kvco_high_mhz_per_v = {slopes['high'] / 1e6:.2f}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {cpu:.1f}")

    record = {"corner": bench.corner, "vdd": bench.vdd, "bands": bands, "kvco_curve": sorted(curve.items()),
              "kvco_band": final, "cur": cur, "tail": code, "amp_tail": [cal["tails"][level]["amp"] for level in CODES],
              "amp_fallback": fallback["amp"]}
    (bench.folder / "vco.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
