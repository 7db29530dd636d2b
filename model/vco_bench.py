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

from model import comparator, logic_curves, measure, presets
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice"]
LOADS = ["amp_cmp", "quad_div", "cml2cmos"]

F_TARGET = 3.2e9
STEP = 6.25e-12               # 50 steps a cycle at 3.2 GHz
QUICK = 7.5e-9                # a start where only the frequency is read
QUICK_READ = 2.5e-9           # its measured span, after the kick has died down
PUMP_MARGIN = 0.35            # pump window is this far inside the rails
KVCO_SPAN = 0.1               # half the vctrl step of each KVCO slope
STRESS_LIMIT = 1.95
PARALLEL = 2
CODES = range(8)
KICK_CURRENT = 8e-3            # start-up pulse across the tank, about 0.3 V on its 1.3 pF
KICK_DELAY = 50e-12
COMMON_START = 0.43           # tank common mode at the start, a share of vdd, near where it runs
KICK_WIDTH = 40e-12
DRIFT_VDD = 1.89
DRIFT_TEMP = -40.0
TAIL_MARGIN = 1               # fine steps over the fallback level at which tail codes are tested
STRESS_RETRIES = 7
CHECK_ROUNDS = 2              # pairs simulated at both ends of both bands after the bank fit
FIT_MARGIN = 5.0              # % of a step taken off a fitted share beyond the fit's measured optimism

# SETTLING
SETTLE_SLOPE = 0.0005 / 1e-9  # 0.05% of the amplitude a nanosecond
SLOPE_WINDOW = 3e-9           # span of each slope fit
READ_WINDOW = 2e-9            # settled span at the end of a segment that every figure is read from
FIRST_LENGTH = 20e-9          # first segment of a session, from the kick
NEXT_LENGTH = 12e-9           # every later segment, after a change of tail code
MODE_LENGTH = 24e-9           # a later segment after fallback is set or cleared
CHECK_LENGTH = 40e-9          # the start at cur 0 in fallback
BAND_LENGTH = 36e-9           # a later segment after a change of band, whose off bank drains settle slowly
LONGEST = 96e-9               # a segment is lengthened up to this before the bench gives up
HIT_SPAN = 40e-9              # a change's phase hit is read over this span after it
HIT_LENGTH = 48e-9            # first length of the segment after the change: the span and a settled read
HIT_LONGEST = 192e-9          # the cur step dips the core for up to about 150 ns
LENGTHEN = 2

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
# The whole DC current of the core flows through L2p in tail mode, since Ctop and the bank block it.
CORE_CURRENT = "l.xvco.xl2p.l1#branch"
TAIL_SOURCE = "xvco.vt"
KIT_TERMINALS = [
    (re.compile(r"sky130_fd_pr__(special_)?[np]fet_"), 4),
    (re.compile(r"sky130_fd_pr__cap_mim_m\d"), 2),
    (re.compile(r"sky130_fd_pr__cap_var"), 3),
    (re.compile(r"sky130_fd_pr__res_(x?high_po|generic)"), 3),
    (re.compile(r"sky130_fd_pr__diode_"), 2),
]
TANK = ("tankp", "tankn")
KLU = ".options klu"
COSH_RANGE = "out of range for cosh"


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
    lines = measure.netlist_lines(text)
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


def kit_terminals(cell):
    for pattern, count in KIT_TERMINALS:
        if pattern.match(cell):
            return count
    return None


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
        if cell.startswith("sky130_fd_pr__"):
            count = kit_terminals(cell)
            if count is None:
                raise VcoError(f"{prefix}{words[0]}: kit device {cell} has no terminal count here")
            if len(pins) != count:
                raise VcoError(f"{prefix}{words[0]}: {len(pins)} pins on {cell}")
            devices.append((f"{prefix}{words[0]}", [net(pin) for pin in pins]))
        else:
            devices += device_terminals(library, cell, [net(pin) for pin in pins], f"{prefix}{words[0]}.")
    return devices


def on_tank(devices, tank=TANK):
    """The devices with a terminal on the tank, or on the far plate of a capacitor from it, since such a node
    follows the tank's swing."""
    coupled = set(tank)
    for name, nets in devices:
        if len(nets) == 2 and set(nets) & set(tank):
            coupled |= set(nets) - {"0"}
    return [(name, nets) for name, nets in devices if set(nets) & coupled]


def stress(waves, devices, start=None, stop=None):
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
            inside = np.ones(len(time), bool)
            if start is not None:
                inside &= time >= start
            if stop is not None:
                inside &= time <= stop
            traces.append(value[inside])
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

def rising_edges(time, value, start, stop=None):
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} rising zero crossings after {start * 1e9:.2f} ns; the oscillator is not running")
    return edges


def oscillation(time, value, start, stop=None):
    """Frequency and peak amplitude of a differential tank voltage over whole cycles from start to stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = rising_edges(time, value, start, stop)
    frequency = measure.frequency(edges)
    inside = (time >= edges[0]) & (time <= edges[-1])
    amplitude = (np.max(value[inside]) - np.min(value[inside])) / 2
    return frequency, amplitude


def extreme(time, value, index):
    """Time and value of the vertex of the parabola through a sample and its two neighbours."""
    before, here, after = value[index - 1], value[index], value[index + 1]
    curve = before - 2 * here + after
    shift = 0.5 * (before - after) / curve if curve != 0 else 0.0
    shift = min(0.5, max(-0.5, shift))
    return time[index] + shift * (time[index + 1] - time[index]), here - 0.25 * (before - after) * shift


def cycle_amplitudes(time, value, start, stop):
    """Peak amplitude of every whole cycle between rising zero crossings from start to stop, with each peak and
    trough refined by a parabola. Returns (mid times, amplitudes)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = rising_edges(time, value, start, stop)
    mids, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time > first) & (time < last))[0]
        if len(inside) < 5 or inside[0] == 0 or inside[-1] == len(time) - 1:
            raise MeasureError(f"too few samples in the cycle at {first * 1e9:.3f} ns")
        top = extreme(time, value, int(inside[np.argmax(value[inside])]))[1]
        bottom = extreme(time, value, int(inside[np.argmin(value[inside])]))[1]
        mids.append((first + last) / 2)
        amplitudes.append((top - bottom) / 2)
    return np.array(mids), np.array(amplitudes)


def settle_time(times, amplitudes, start, limit=SETTLE_SLOPE, window=SLOPE_WINDOW):
    """Time from start until the amplitude moves less than limit (a share of itself a second) over every
    later window. The slope of each window is a straight-line fit to the cycles in it."""
    times, amplitudes = np.asarray(times, float), np.asarray(amplitudes, float)
    ends = np.nonzero(times - start >= window)[0]
    if len(ends) == 0:
        raise MeasureError(f"the segment from {start * 1e9:.2f} ns is shorter than one {window * 1e9:.1f} ns slope window")
    settled = times[ends[0]]
    for end in ends:
        inside = (times > times[end] - window) & (times <= times[end])
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"fewer than three cycles in the window ending at {times[end] * 1e9:.2f} ns")
        slope = np.polyfit(times[inside], amplitudes[inside], 1)[0] / np.mean(amplitudes[inside])
        if abs(slope) >= limit:
            settled = times[end]
    return settled - start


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


def peak_code(amplitudes):
    """Tail code of the highest amplitude."""
    amplitudes = [float(value) for value in amplitudes]
    if len(amplitudes) != 8 or not all(math.isfinite(value) for value in amplitudes):
        raise MeasureError(f"{len(amplitudes)} tail amplitudes, expected 8 finite values")
    return int(np.argmax(amplitudes))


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

class MissingTrip(MeasureError):
    """The rule needs the trips of comparator codes that were not measured."""

    def __init__(self, codes):
        self.codes = sorted({int(code) for code in codes})
        super().__init__(f"no measured trip for comparator codes {self.codes}")


def trip_of(trips, code):
    if code not in trips:
        raise MissingTrip([code])
    value = trips[code]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"trip of code {code} is {value!r}, not a positive amplitude")
    return float(value)


def trips_above(amplitude, trips, code):
    """A strobe at this code reads amp_ok high."""
    return amplitude > trip_of(trips, code)


def level_code(amplitude, trips):
    """The DAC code that the logic's binary search finds: the highest code whose trip the amplitude exceeds.
    It is taken from adjacent measured codes that bracket the amplitude, which gives the binary search's code
    wherever the trips rise with the code; the measured trips are checked for that. Where the bracket is not
    measured yet, MissingTrip names the two codes next to the nearer measured one."""
    codes = sorted(trips)
    values = [trip_of(trips, code) for code in codes]
    for (first, low), (second, high) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if high <= low:
            raise MeasureError(f"the trip of code {second} ({high:.4f} V) is not above that of code {first} ({low:.4f} V)")
    below = [code for code in codes if amplitude > trips[code]]
    above = [code for code in codes if amplitude <= trips[code]]
    if not below:
        if codes and codes[0] == 0:
            return 0
        raise MissingTrip([0])
    low = max(below)
    if low == 127:
        return low
    if not above:
        raise MissingTrip([code for code in (low + 1, low + 2) if code <= 127])
    high = min(above)
    if high - low == 1:
        return low
    # Step in from the measured code whose trip lies nearer the amplitude, by the fine step measured next to it
    # where there is one.
    if trips[high] - amplitude < amplitude - trips[low]:
        step = trips[high + 1] - trips[high] if high + 1 in trips else None
        guess = high - 1 if not step else high - math.ceil((trips[high] - amplitude) / step)
    else:
        step = trips[low] - trips[low - 1] if low - 1 in trips else None
        guess = low + 1 if not step else low + math.floor((amplitude - trips[low]) / step)
    guess = min(high - 1, max(low + 1, guess))
    wanted = [code for code in (guess, guess + 1, guess - 1) if low < code < high][:2]
    raise MissingTrip(wanted)


def tail_code(amplitudes, fallback, trips, margin=TAIL_MARGIN):
    """Tail code by the logic's rule, or None for fallback: every code is tested at the fallback level plus the
    margin, and the middle of the longest run of passing codes wins (the lower run on a tie)."""
    amplitudes = list(amplitudes)
    if len(amplitudes) != 8:
        raise MeasureError(f"{len(amplitudes)} tail amplitudes, expected 8")
    test = level_code(fallback, trips) + margin
    if test > 127:
        return None, test
    passing = [trips_above(amplitude, trips, test) for amplitude in amplitudes]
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


def core_code(amplitudes, trips, top):
    """Core-current code by the logic's current step: raise cur from 0 while the amplitude at tail code 4 stays
    under the top level, and keep the last code under it."""
    if not amplitudes:
        raise MeasureError("no amplitude for the current step")
    cur = None
    for code in sorted(amplitudes):
        if code != (0 if cur is None else cur + 1):
            raise MeasureError(f"the current step needs cur {0 if cur is None else cur + 1} before cur {code}")
        if trips_above(amplitudes[code], trips, top):
            break
        cur = code
    return 0 if cur is None else cur


def comparator_check(fallback_amplitude, trips, top):
    """Fallback at the lowest cur: level 0 must trip and the top level must not."""
    return trips_above(fallback_amplitude, trips, 0) and not trips_above(fallback_amplitude, trips, top)


def design_codes(amplitude, vdd, margin=TAIL_MARGIN, measured=None):
    """The codes next to the amplitude on the comparator's design table, where the fallback level and the
    tail-code test will strobe. Measured trips of two or more codes scale the table between them first."""
    table = dict(enumerate(comparator.levels(vdd)))
    if measured and len(measured) >= 2:
        codes = sorted(measured)
        ratios = [measured[code] / table[code] for code in codes]
        table = {code: level * float(np.interp(code, codes, ratios)) for code, level in table.items()}
    below = [code for code, level in table.items() if amplitude > level]
    found = max(below) if below else 0
    return {code for code in range(found, found + margin + 1) if code <= 127}


def preset_match(preset, cur, code, final_band):
    """1 when the calibration gives the preset's codes: cur, tail code, mode, and final band within one code."""
    fallback = code is None
    same = (preset.cur == cur and preset.fallback == fallback and (fallback or preset.tail == code)
            and abs(preset.band - final_band) <= 1)
    return int(same)


# DECK

def code_bits(name, code, width):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


class Setting:
    """Codes and vctrl of one segment; strobe raises the comparator's strobe with amp_level at level."""

    def __init__(self, band, cur, tail, fallback, vctrl, level=0, strobe=False):
        self.band, self.cur, self.tail, self.fallback, self.vctrl = band, cur, tail, fallback, vctrl
        self.level, self.strobe = level, strobe

    def name(self):
        mode = "fb" if self.fallback else f"t{self.tail}"
        return f"b{self.band}_c{self.cur}_{mode}_v{self.vctrl:.3f}"

    def key(self):
        return (self.band, self.cur, None if self.fallback else self.tail, round(self.vctrl, 6))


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
        for cell in ["vco", "bias"] + LOADS:
            if cell not in self.library:
                raise VcoError(f"subcircuit {cell} is not in the netlist")
        vco = device_terminals(self.library, "vco", self.vco_nets(), "xvco.")
        loads = []
        for instance, cell, extra in self.load_instances():
            loads += device_terminals(self.library, cell, self.load_nets(cell, extra), f"{instance}.")
        self.devices = vco + on_tank(loads)
        self.stress_nodes = sorted({node for _, nets in self.devices for node in nets} - {"0"} | {TAIL_SOURCE})
        self.runs = 0
        self.sessions = 0
        self.reruns = 0
        self.cpu = {}

    def vco_nets(self):
        ports = self.library["vco"][0]
        nets = {"vss": "0", "outp": "tankp", "outn": "tankn"}
        return [nets.get(port, port) for port in ports]

    @staticmethod
    def load_instances():
        return [("xamp", "amp_cmp", {}), ("xquad", "quad_div", {}),
                ("xconv0", "cml2cmos", {"inp": "ip", "inn": "in", "out": "ck0"}),
                ("xconv90", "cml2cmos", {"inp": "qp", "inn": "qn", "out": "ck90"}),
                ("xconv180", "cml2cmos", {"inp": "in", "inn": "ip", "out": "ck180"}),
                ("xconv270", "cml2cmos", {"inp": "qn", "inn": "qp", "out": "ck270"})]

    def load_nets(self, cell, extra):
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
        return nets

    def controls(self, setting):
        return (code_bits("band", setting.band, 5) | code_bits("tail", setting.tail, 3) | code_bits("cur", setting.cur, 3)
                | code_bits("amp_level", setting.level, 7)
                | {"fallback": int(setting.fallback), "pd": 0, "amp_strobe": int(setting.strobe)})

    def deck(self, segments, saves, vdd, temp, start=0.0, common=None):
        """One transient that holds each (setting, length) in turn. The first starts from the kick, and each
        later one changes the codes of the running oscillator, as the logic does."""
        first = segments[0][0]
        common = COMMON_START * vdd if common is None else common
        lines = ["* montail vco with its loads", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in ASSEMBLIES]
        if temp is not None:
            lines += [f".temp {temp}"]

        lines += ["", "* SUPPLY AND STATIC CONTROLS", f"vdd vdd 0 {vdd}"]
        for name, level in self.controls(first).items():
            lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} 1k"]
        lines += [f"vctrl vctrl_drive 0 {first.vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]

        lines += ["", "* OSCILLATOR AND ITS LOADS", "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
                  "xvco " + " ".join(self.vco_nets()) + " vco"]
        lines += [f"{instance} {' '.join(self.load_nets(cell, extra))} {cell}" for instance, cell, extra in self.load_instances()]
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        lines += ["rib_cp vdd ib_cp 35k"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]

        # A charge pulse starts the tank from its bias point. An .ic on the tank instead left the varactor gates
        # 0.19 V off their taps, which then took about 40 ns to settle through the feeds. Without the common-mode .ic
        # the calibration at tt ended one cur code lower and more decks overflowed the varactor's cosh under KLU.
        lines += ["", "* KICK", f"ikick tankp tankn pulse(0 {KICK_CURRENT} {KICK_DELAY:.3e} 20p 20p {KICK_WIDTH:.3e})",
                  f".ic v(tankp)={common:.4f} v(tankn)={common:.4f} v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]

        vectors = " ".join(saves)
        ends = np.cumsum([length for _, length in segments])
        lines += ["", KLU, "", ".control", "set num_threads=1", "option method=trap", f"save {vectors}"]
        if len(segments) > 1:
            lines += [f"stop when time = {ends[0]:.6e}"]
        lines += [f"tran {STEP / 2:.4e} {ends[-1]:.6e} {start:.6e} {STEP:.4e}"]
        for index, (setting, _) in enumerate(segments[1:], 1):
            lines += [f"alter v{name} dc = {level * vdd}" for name, level in self.controls(setting).items()]
            lines += [f"alter vctrl dc = {setting.vctrl:.6f}"]
            if index < len(segments) - 1:
                lines += [f"stop when time = {ends[index]:.6e}"]
            lines += ["resume"]
        lines += ["wrdata waves.data " + vectors, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run_deck(self, folder, text, names, count):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        returncode, bad = self.ngspice(folder)
        # With KLU, a start now and then runs a varactor gate to hundreds of volts within one Newton step, out of
        # range of the kit model's cosh. The default solver gives the same waveform to the last digit where both
        # run, so such a deck is run once more without KLU, and the bench counts these reruns.
        if any(COSH_RANGE in line for line in bad) and KLU in text:
            (folder / "deck.sp").write_text(text.replace(KLU, ""))
            returncode, bad = self.ngspice(folder)
            self.reruns += 1
        self.runs += count
        self.sessions += 1
        if returncode or bad:
            raise VcoError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(returncode)])[0].strip()}")
        return read_waves(folder / "waves.data", names)

    def ngspice(self, folder):
        """One ngspice run of folder's deck. Returns (exit code, error lines of its log)."""
        with open(folder / "ngspice.log", "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        group = folder.name.split("_")[0]
        self.cpu[group] = self.cpu.get(group, 0.0) + usage.ru_utime + usage.ru_stime
        log = (folder / "ngspice.log").read_text()
        bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                            r"Unable to open|no such vector|could not find|not available", line)]
        return os.waitstatus_to_exitcode(status), bad

    def session(self, settings, tag, full=False, vdd=None, temp=None, first=FIRST_LENGTH, lengths=None, longest=None):
        """Settings held in turn in one running oscillator, each until its amplitude has settled. A segment that
        has not settled by its end is lengthened and the session run again, up to its longest (LONGEST unless
        given). lengths replaces the first lengths that follow from the changes."""
        vdd = self.vdd if vdd is None else vdd
        if lengths is None:
            lengths = [first] + [BAND_LENGTH if after.band != before.band else MODE_LENGTH if after.fallback != before.fallback
                                 else NEXT_LENGTH for before, after in zip(settings, settings[1:])]
        lengths = list(lengths)
        longest = [LONGEST] * len(settings) if longest is None else longest
        while True:
            try:
                return self.segments(list(zip(settings, lengths)), tag, full, vdd, temp)
            except Unsettled as error:
                for index, settle in error.late.items():
                    if lengths[index] >= longest[index]:
                        raise VcoError(f"{tag}: {settings[index].name()} had not settled after {lengths[index] * 1e9:.0f} ns "
                                       f"(last slope window over the limit ended {settle * 1e9:.1f} ns after the change)") from None
                    lengths[index] = min(longest[index], lengths[index] * LENGTHEN)

    def segments(self, segments, tag, full, vdd, temp):
        saves, names = ["v(tankp)", "v(tankn)"], ["tankp", "tankn"]
        if full:
            extra = [node for node in self.stress_nodes if node not in names]
            saves += [f"v({node})" for node in extra]
            names += extra
            for side, vectors in RESONATOR_CURRENTS.items():
                for index, vector in enumerate(vectors):
                    saves.append(vector)
                    names.append(f"ires_{side}{index}")
        saves.append(CORE_CURRENT)
        names.append("icore")
        if TAIL_SOURCE not in names:
            saves.append(f"v({TAIL_SOURCE})")
            names.append(TAIL_SOURCE)
        total = sum(length for _, length in segments)
        folder = self.folder / f"{tag}_{segments[0][0].name()}_{len(segments)}x_{total * 1e9:.0f}ns"
        waves = self.run_deck(folder, self.deck(segments, saves, vdd, temp), names, len(segments))
        time, positive = waves["tankp"]
        _, negative = waves["tankn"]
        difference = positive - negative
        results, begin, late = [], 0.0, {}
        for index, (setting, length) in enumerate(segments):
            end = begin + length
            mids, amplitudes = cycle_amplitudes(time, difference, begin, end)
            settle = settle_time(mids, amplitudes, begin)
            if begin + settle > end - READ_WINDOW:
                late[index] = settle
                begin = end
                continue
            read = end - READ_WINDOW
            edges = rising_edges(time, difference, read, end)
            result = {"setting": setting, "vdd": vdd, "temp": temp, "settle": settle, "read": (edges[0], edges[-1]),
                      "start": begin, "edges": rising_edges(time, difference, begin, end),
                      "amp": float(np.mean(amplitudes[(mids >= edges[0]) & (mids <= edges[-1])])),
                      "f": measure.frequency(edges)}
            inside = (time >= edges[0]) & (time <= edges[-1])
            result["common"] = float(np.mean((positive[inside] + negative[inside]) / 2))
            result["core_ma"] = abs(float(np.mean(waves["icore"][1][inside]))) * 1e3
            result["tail_source_v"] = vdd - float(np.mean(waves[TAIL_SOURCE][1][inside]))
            if full:
                blocks = {}
                for name, nets in self.devices:
                    blocks.setdefault(name.split(".")[0], []).append((name, nets))
                result["blocks"] = {block: stress(waves, devices, edges[0], edges[-1]) for block, devices in blocks.items()}
                volts, device, nets = max(result["blocks"].values(), key=lambda worst: worst[0])
                result.update(stress=volts, device=device, nets=nets, phase=self.phases(waves, result["f"], edges))
            results.append(result)
            begin = end
        if late:
            raise Unsettled(late)
        return results

    def phases(self, waves, frequency, edges):
        time = waves["tankp"][0]
        phases = {}
        for side in ("n", "p"):
            current = sum(waves[f"ires_{side}{index}"][1] for index in range(len(RESONATOR_CURRENTS[side])))
            phases[side] = tail_phase(time, waves[f"xvco.{side}s"][1], current, frequency, edges[0], len(edges) - 1)
        return phases

    def quick(self, settings):
        """Separate starts that read the frequency alone, shared out between the parallel sessions."""
        settings = list(settings)
        if not settings:
            return []
        size = math.ceil(len(settings) / PARALLEL)
        batches = [settings[index:index + size] for index in range(0, len(settings), size)]
        with ThreadPoolExecutor(PARALLEL) as pool:
            return [result for batch in pool.map(self.quick_batch, batches) for result in batch]

    def quick_batch(self, settings):
        # Each setting is a fresh start-up in the same session, which saves parsing the kit again.
        lines = self.deck([(settings[0], QUICK)], ["v(tankp)", "v(tankn)"], self.vdd, None,
                          start=QUICK - QUICK_READ - 2 * STEP).splitlines()
        control = lines.index(".control")
        body = lines[:control + 4]
        tran = next(line for line in lines if line.startswith("tran "))
        for index, setting in enumerate(settings):
            if index:
                body += [f"alter v{name} dc = {level * self.vdd}" for name, level in self.controls(setting).items()]
                body += [f"alter vctrl dc = {setting.vctrl:.6f}"]
            body += [tran, f"wrdata waves{index}.data v(tankp) v(tankn)", "destroy all"]
        body += ["quit", ".endc", ".end"]
        folder = self.folder / ("quick_" + settings[0].name() + (f"_and{len(settings) - 1}" if len(settings) > 1 else ""))
        self.run_deck(folder, "\n".join(body) + "\n", None, len(settings))
        results = []
        for index, setting in enumerate(settings):
            waves = read_waves(folder / f"waves{index}.data", ["tankp", "tankn"])
            time, positive = waves["tankp"]
            frequency, _ = oscillation(time, positive - waves["tankn"][1], QUICK - QUICK_READ)
            results.append({"setting": setting, "f": frequency})
        return results

    def parallel(self, jobs):
        """(function, arguments) pairs run at once, at most PARALLEL of them."""
        with ThreadPoolExecutor(PARALLEL) as pool:
            futures = [pool.submit(function, *arguments) for function, arguments in jobs]
            return [future.result() for future in futures]


class Unsettled(Exception):
    """Segments, by index, that had not settled by their end, with the end of their last window over the limit."""

    def __init__(self, late):
        super().__init__(f"segments {sorted(late)} had not settled")
        self.late = late


def read_waves(path, names):
    """An ngspice wrdata file as {name: (time, value)}; a time column precedes each vector."""
    if names is None:
        return None
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no waveform file; the simulation did not finish") from None
    lines = text.strip().split("\n")
    width = 2 * len(names)
    if len(lines) < 2 or any(len(line.split()) != width for line in (lines[0], lines[-1])):
        raise MeasureError(f"{path}: rows do not hold {width} columns for {names}")
    try:
        numbers = np.array(text.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: unreadable waveform") from None
    if numbers.size != width * len(lines):
        raise MeasureError(f"{path}: {numbers.size} values in {len(lines)} rows, expected {width} a row")
    numbers = numbers.reshape(len(lines), width)
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{path}: the waveform holds nan or inf")
    time = numbers[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: (time, numbers[:, 2 * index + 1]) for index, name in enumerate(names)}


# SEQUENCE

def nearest_band(bench, start, cur, tail, fallback, vctrl):
    """Band nearest the target at vctrl, stepping from start by the measured slope. Returns (band, {band: result})."""
    tried, band = {}, start
    for attempt in range(5):
        tried[band], = bench.quick([Setting(band, cur, tail, fallback, vctrl)])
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


class Comparator:
    """Measured trips of the transistor comparator, gathered as the rule asks for codes."""

    def __init__(self, bench, vdd, temp=None, tag="trips"):
        self.bench, self.vdd, self.temp, self.tag = bench, vdd, temp, tag
        self.trips, self.common = {}, None

    def need(self, codes, common):
        try:
            from model.amp_bench import measure_trips
        except ImportError as error:
            raise VcoError(f"the comparator's measure_trips is missing: {error}") from None
        if self.common is None:
            self.common = common
        fresh = sorted(set(codes) - set(self.trips))
        if fresh:
            found = measure_trips(self.bench.folder / f"{self.tag}_{len(self.trips)}", fresh, header=self.bench.header,
                                  netlist=self.bench.netlist, vdd=self.vdd, temp=self.temp, common_mode=self.common,
                                  parallel=PARALLEL)
            missing = set(fresh) - set(found)
            if missing:
                raise VcoError(f"measure_trips gave no trip for codes {sorted(missing)}")
            self.trips.update({int(code): float(value) for code, value in found.items()})
        return self.trips

    def decide(self, rule, *arguments, guess=()):
        """Run one decision of the rule on measured trips, measuring the codes it reaches until it has them all."""
        self.need(guess, self.common)
        for attempt in range(12):
            try:
                return rule(*arguments, self.trips)
            except MissingTrip as missing:
                self.need(missing.codes, self.common)
        raise VcoError(f"{getattr(rule, '__name__', 'the rule')} kept asking for new comparator codes")


def cur_session(bench, band, cur):
    """Tail code 4 from the kick, as the current step reads it, then fallback and the other codes in the running
    oscillator, as the fallback level and the tail-code test read them."""
    vmid = bench.vdd / 2
    order = [4] + [code for code in CODES if code != 4]
    settings = [Setting(band, cur, 4, False, vmid), Setting(band, cur, 4, True, vmid)]
    settings += [Setting(band, cur, code, False, vmid) for code in order[1:]]
    results = bench.session(settings, f"cal_c{cur}")
    tails = {4: results[0]}
    tails.update({code: result for code, result in zip(order[1:], results[2:])})
    return {"cur": cur, "fallback": results[1], "tails": tails, "segments": results}


def calibrate(bench, band, preset, comparator_run):
    """The logic's amplitude calibration at the search band, on measured trips: comparator check, current step,
    fallback level, tail code and stress check."""
    top = comparator.STRESS_CODE
    sessions = {}

    vmid = bench.vdd / 2
    steps = {}

    def step(cur):
        result, = bench.session([Setting(band, cur, 4, False, vmid)], f"step_c{cur}")
        return {"cur": cur, "tails": {4: result}, "segments": [result]}

    def visit(curs, whole=()):
        """Tail code 4 alone where only the current step reads the code, the whole session where the rule goes on."""
        fresh = sorted({cur for cur in curs if 0 <= cur <= 7 and cur not in sessions and (cur in whole or cur not in steps)})
        jobs = [(cur_session if cur in whole else step, (bench, band, cur) if cur in whole else (cur,)) for cur in fresh]
        for cur, result in zip(fresh, bench.parallel(jobs)):
            (sessions if cur in whole else steps)[cur] = result

    def amplitude(cur):
        return (sessions.get(cur) or steps[cur])["tails"][4]["amp"]

    # Comparator check, the preset's current code and the one above it
    first = preset.cur
    # The lowest current settles slowest, so its start runs longer.
    jobs = [(bench.session, ([Setting(band, 0, 4, True, vmid)], "check_c0", False, None, None, CHECK_LENGTH)),
            (cur_session, (bench, band, first))]
    if first < 7:
        jobs.append((step, (first + 1,)))
    found = bench.parallel(jobs)
    check, = found[0]
    sessions[first] = found[1]
    if first < 7:
        steps[first + 1] = found[2]
    comparator_run.need({0, top}, sessions[first]["fallback"]["common"])
    if not comparator_check_on(comparator_run, check["amp"], top):
        raise VcoError(f"comparator check failed in fallback at cur 0 ({check['amp']:.4f} V): level 0 at "
                       f"{comparator_run.trips[0]:.4f} V, top level at {comparator_run.trips[top]:.4f} V")

    # Core current: the amplitude rises with the code, so the visited codes move by pairs from the preset until
    # the lowest tripping code has a passing code below it.
    for attempt in range(8):
        known = set(sessions) | set(steps)
        over = [cur for cur in known if trips_above(amplitude(cur), comparator_run.trips, top)]
        if over:
            lowest = min(over)
            if lowest == 0 or lowest - 1 in known:
                cur = max(0, lowest - 1)
                break
            visit([lowest - 2, lowest - 1])
        elif max(known) == 7:
            cur = 7
            break
        else:
            visit([max(known) + 1, max(known) + 2])
    else:
        raise VcoError("the current step did not end")

    # Fallback level, tail code and stress check
    for retry in range(STRESS_RETRIES + 1):
        visit([cur], whole=[cur])
        run = sessions[cur]
        amplitudes = [run["tails"][code]["amp"] for code in CODES]
        guess = design_codes(run["fallback"]["amp"], bench.vdd, measured=comparator_run.trips)
        code, test = comparator_run.decide(tail_code, amplitudes, run["fallback"]["amp"], guess=guess)
        chosen = run["fallback"] if code is None else run["tails"][code]
        if cur == 0 or not trips_above(chosen["amp"], comparator_run.trips, top):
            break
        cur -= 1
    return {"cur": cur, "code": code, "test_level": test, "sessions": sessions, "steps": steps, "check": check}


def comparator_check_on(comparator_run, amplitude, top):
    return comparator_run.decide(lambda value, trips: comparator_check(value, trips, top), amplitude, guess=(0, top))


def stress_session(bench, cur, code, bands):
    """The calibrated codes in both modes at each band, for the stress figure, read in the running oscillator."""
    vmid = bench.vdd / 2
    tail = 4 if code is None else code
    settings = []
    for band in bands:
        settings += [Setting(band, cur, tail, code is None, vmid), Setting(band, cur, tail, True, vmid)]
    return bench.session(settings, f"stress_c{cur}", full=True)


def drift(bench, band, cur, code):
    """This corner's calibrated codes at 1.89 V and -40 C. In lock a top-level trip sets amp_high and changes no
    code, so these codes stay."""
    tail = 4 if code is None else code
    return bench.session([Setting(band, cur, tail, code is None, DRIFT_VDD / 2)], f"drift_c{cur}", True, DRIFT_VDD,
                         DRIFT_TEMP)[0]


def coverage(bench, cur, tail):
    """Band ends in both modes over the pump window. The binary bank is fitted in 1/f^2 from the single-bit bands
    and bands 0 and 31, and the least fitted pair and any pair that the fit then cannot clear are simulated at
    both ends of both bands."""
    low, high = PUMP_MARGIN, bench.vdd - PUMP_MARGIN
    basis = [Setting(band, cur, tail, False, high) for band in (0, 1, 2, 4, 8, 16, 31)]
    basis += [Setting(0, cur, tail, False, low), Setting(31, cur, tail, False, low)]
    basis += [Setting(band, cur, tail, True, vctrl) for band in (0, 31) for vctrl in (low, high)]
    found = {setting_key(result["setting"]): result["f"] for result in bench.quick(basis)}
    terms, curvature = bank_terms(found[(0, False, high)], {bit: found[(2 ** bit, False, high)] for bit in range(5)},
                                  found[(31, False, high)])

    report = {}
    for fallback in (False, True):
        mode = "fallback" if fallback else "tail"
        fit_low, fit_high = (bank_fit(terms, curvature, found[(0, fallback, vctrl)], found[(31, fallback, vctrl)])
                             for vctrl in (low, high))
        simulated = {}
        for attempt in range(CHECK_ROUNDS):
            pair = next_pair(fit_low, fit_high, simulated)
            if pair is None:
                break
            runs = [Setting(band, cur, tail, fallback, vctrl) for band in (pair, pair + 1) for vctrl in (low, high)
                    if (band, fallback, vctrl) not in found]
            found.update({setting_key(result["setting"]): result["f"] for result in bench.quick(runs)})
            simulated.update({band: (found[(band, fallback, low)], found[(band, fallback, high)]) for band in (pair, pair + 1)})
        share, pair, measured = least_overlap(fit_low, fit_high, simulated)
        shares, pairs = pair_shares(fit_low, fit_high, simulated)
        judged_low, judged_high = fit_low.copy(), fit_high.copy()
        for band, (f_low, f_high) in simulated.items():
            judged_low[band], judged_high[band] = f_low, f_high
        report[mode] = {
            "fmin": found[(31, fallback, low)], "fmax": found[(0, fallback, high)], "overlap": share, "pair": pair,
            "pair_simulated": measured, "simulated_overlap": float(min(shares[band] for band in pairs)),
            "simulated": sorted(simulated), "optimism": fit_optimism(fit_low, fit_high, simulated),
            "low": judged_low.tolist(), "high": judged_high.tolist()}
    return report


def bank_terms(f_zero, f_bits, f_all):
    """Terms of the bank fit 1/f^2 = a (1 + X + c X^2), X the sum of the set bits' terms, through band 0, the
    five single-bit bands and band 31 exactly. Returns ([term of each bit], c)."""
    if sorted(f_bits) != list(range(5)):
        raise MeasureError(f"single-bit bands {sorted(f_bits)}, expected bits 0 to 4")
    ratios = np.array([(f_zero / f_bits[bit]) ** 2 - 1 for bit in range(5)])
    total = (f_zero / f_all) ** 2 - 1
    if np.any(ratios <= 0) or total <= 0:
        raise MeasureError("a set bank bit does not lower the frequency")

    def terms(curvature):
        return 2 * ratios / (1 + np.sqrt(1 + 4 * curvature * ratios))

    def error(curvature):
        x = terms(curvature).sum()
        return x + curvature * x * x - total

    # The error is the bits' sum less band 31 plus c times the cross terms of X^2, so it rises with c.
    lowest, highest = -0.999 / (4 * ratios.max()), 10.0
    if error(lowest) > 0 or error(highest) < 0:
        raise MeasureError(f"no bank curvature fits band 31 ({total:.4f} against the bits' sum {ratios.sum():.4f})")
    for step in range(200):
        middle = (lowest + highest) / 2
        lowest, highest = (middle, highest) if error(middle) < 0 else (lowest, middle)
    curvature = (lowest + highest) / 2
    return terms(curvature).tolist(), curvature


def bank_fit(terms, curvature, f_zero, f_all):
    """Frequency of every band at one end of the window and in one mode, from the fit's bit terms and curvature,
    scaled so that the fit passes through that end's bands 0 and 31."""
    total = float(np.sum(terms))
    goal = (f_zero / f_all) ** 2 - 1
    if goal <= 0:
        raise MeasureError("band 31 is not below band 0")
    # Scale k of X from goal = k X + c (k X)^2, the root near 1
    if 1 + 4 * curvature * goal <= 0:
        raise MeasureError(f"the bank curvature {curvature:.4f} cannot reach band 31 at this end")
    scale = 2 * goal / (1 + math.sqrt(1 + 4 * curvature * goal)) / total
    sums = np.array([scale * sum(terms[bit] for bit in range(5) if (band >> bit) & 1) for band in range(32)])
    return f_zero / np.sqrt(1 + sums + curvature * sums ** 2)


def pair_shares(fit_low, fit_high, simulated):
    """Overlap share of every adjacent pair, as a % of its step. A pair is judged wholly from simulated ends where
    both of its bands have been simulated at both ends, and otherwise wholly from the fit, so that no pair mixes
    the two. simulated maps a band to its (low, high). Returns (shares, pairs judged from simulation)."""
    fit_low, fit_high = np.asarray(fit_low, float), np.asarray(fit_high, float)
    if len(fit_low) != len(fit_high) or len(fit_low) < 2:
        raise MeasureError(f"{len(fit_low)} and {len(fit_high)} fitted band ends do not make adjacent pairs")
    shares, measured = [], []
    for band in range(len(fit_low) - 1):
        if band in simulated and band + 1 in simulated:
            low, high = zip(simulated[band], simulated[band + 1])
            source = "simulated"
            measured.append(band)
        else:
            low, high = fit_low[band:band + 2], fit_high[band:band + 2]
            source = "fitted"
        try:
            share, _ = overlap_pct(low, high)
        except MeasureError as error:
            raise MeasureError(f"{source} bands {band} and {band + 1}: {error}") from None
        shares.append(share)
    return np.array(shares), measured


def fit_optimism(fit_low, fit_high, simulated):
    """Largest amount (% of a step) by which the fit overstates the share of a pair judged from simulation, or 0."""
    fitted, _ = pair_shares(fit_low, fit_high, {})
    shares, measured = pair_shares(fit_low, fit_high, simulated)
    return float(max([0.0] + [fitted[band] - shares[band] for band in measured]))


def next_pair(fit_low, fit_high, simulated, margin=FIT_MARGIN):
    """Pair to simulate next, or None. First the least fitted pair. Then the least fitted pair that the fit
    cannot clear, which is one whose fitted share, less the fit's optimism and the margin, lies under the least
    simulated share."""
    fitted, _ = pair_shares(fit_low, fit_high, {})
    if not simulated:
        return int(np.argmin(fitted))
    shares, measured = pair_shares(fit_low, fit_high, simulated)
    if not measured:
        raise MeasureError("no pair has both bands simulated at both ends")
    least = min(shares[band] for band in measured)
    allowance = fit_optimism(fit_low, fit_high, simulated) + margin
    open_pairs = [band for band in range(len(fitted)) if band not in measured and fitted[band] - allowance < least]
    return min(open_pairs, key=lambda band: fitted[band]) if open_pairs else None


def least_overlap(fit_low, fit_high, simulated, margin=FIT_MARGIN):
    """Least overlap over the bank: the simulated share of each simulated pair, and for every other pair its
    fitted share less the fit's optimism and the margin. Returns (share, pair, whether that pair was simulated)."""
    shares, measured = pair_shares(fit_low, fit_high, simulated)
    allowance = fit_optimism(fit_low, fit_high, simulated) + margin
    bounds = [share if band in measured else share - allowance for band, share in enumerate(shares)]
    pair = int(np.argmin(bounds))
    return float(bounds[pair]), pair, pair in measured


def lock_point(curve, vmid, target=F_TARGET):
    """vctrl where the VCO runs at target on the KVCO curve {vctrl: f} of the final band, linear between points."""
    points = sorted(curve.items())
    for (low, f_low), (high, f_high) in zip(points, points[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high) and f_low != f_high:
            return low + (target - f_low) / (f_high - f_low) * (high - low)
    raise MeasureError(f"the final band does not reach {target / 1e9:.3f} GHz between vctrl {points[0][0]:.3f} and "
                       f"{points[-1][0]:.3f} V")


def code_change(bench, before, after, tag):
    """The running oscillator settled at before, then changed to after, the edges read until the change has
    settled. Returns the phase hit of the change (measure.step_phase over HIT_SPAN)."""
    first, second = bench.session([before, after], tag, lengths=[FIRST_LENGTH, HIT_LENGTH], longest=[LONGEST, HIT_LONGEST])
    edges = np.concatenate([first["edges"][first["edges"] < second["start"]], second["edges"]])
    return measure.step_phase(edges, second["start"], HIT_SPAN, READ_WINDOW)


def setting_key(setting):
    return (setting.band, setting.fallback, setting.vctrl)


def kvco(bench, band, cur, tail, fallback):
    """Slopes over +-KVCO_SPAN about vmid and about both ends of vmid +- 0.35 V."""
    vmid = bench.vdd / 2
    centres = {"low": vmid - 0.35, "mid": vmid, "high": vmid + 0.35}
    points = sorted({round(centre + sign * KVCO_SPAN, 6) for centre in centres.values() for sign in (-1, 1)})
    results = bench.quick([Setting(band, cur, tail, fallback, vctrl) for vctrl in points])
    curve = {round(result["setting"].vctrl, 6): result["f"] for result in results}
    slopes = {name: (curve[round(centre + KVCO_SPAN, 6)] - curve[round(centre - KVCO_SPAN, 6)]) / (2 * KVCO_SPAN)
              for name, centre in centres.items()}
    return slopes, curve


def curves(bench, band):
    """Every cur code in fallback and at every tail code, at the calibration band and vmid."""
    vmid = bench.vdd / 2
    jobs = [(bench.session, ([Setting(band, cur, 4, True, vmid)] + [Setting(band, cur, code, False, vmid) for code in CODES],
                             f"curves_c{cur}")) for cur in range(8)]
    found = {}
    for start in range(0, len(jobs), PARALLEL):
        for cur, results in zip(range(start, start + PARALLEL), bench.parallel(jobs[start:start + PARALLEL])):
            found[cur] = results
    return {"amp_tail": [[found[cur][1 + code]["amp"] for code in CODES] for cur in range(8)],
            "amp_fallback": [found[cur][0]["amp"] for cur in range(8)],
            "f_tail": [[found[cur][1 + code]["f"] for code in CODES] for cur in range(8)],
            "f_fallback": [found[cur][0]["f"] for cur in range(8)],
            "settle": max(result["settle"] for results in found.values() for result in results)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO coverage, calibration, stress and tail tuning at one corner")
    parser.add_argument("--curves", action="store_true", help="also sweep every cur and tail code and write curves.json")
    args = parser.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        try:
            preset = presets.preset(bench.corner)
        except KeyError as error:
            raise VcoError(str(error)) from None
        vmid = bench.vdd / 2
        top = comparator.STRESS_CODE
        trips = Comparator(bench, bench.vdd, tag="trips")

        # BAND SEARCH IN FALLBACK AT THE LOWEST CURRENT
        search, _ = nearest_band(bench, preset.search_band if preset.search_band is not None else preset.band, 0, 4, True, vmid)

        # AMPLITUDE CALIBRATION
        cal = calibrate(bench, search, preset, trips)
        cur, code = cal["cur"], cal["code"]
        run = cal["sessions"][cur]
        tail = 4 if code is None else code

        # FINAL BAND IN THE CHOSEN MODE, WITH THE TOP LEVEL TESTED THERE
        chosen = run["fallback"] if code is None else run["tails"][code]
        start = min(31, max(0, int(round(search + (chosen["f"] - F_TARGET) / 27e6))))
        final, _ = nearest_band(bench, start, cur, tail, code is None, vmid)
        for retry in range(8):
            judged = stress_session(bench, cur, code, [final, search])
            if cur == 0 or not trips_above(judged[0]["amp"], trips.trips, top):
                break
            cur -= 1
        at_final, fallback_final, at_search, fallback_search = judged
        worst = max(judged, key=lambda result: result["stress"])
        if cur not in cal["sessions"]:
            cal["sessions"][cur] = cur_session(bench, search, cur)
        run = cal["sessions"][cur]

        # STRESS AFTER A RISE OF THE SUPPLY AND A FALL OF THE TEMPERATURE
        drift_trips = Comparator(bench, DRIFT_VDD, DRIFT_TEMP, tag="drift_trips")
        held_drift = drift(bench, final, cur, code)
        drift_trips.need([top], held_drift["common"])

        # KVCO AND COVERAGE
        slopes, curve = kvco(bench, final, cur, tail, code is None)
        bands = coverage(bench, cur, tail)

        # A TOP-LEVEL TRIP IN LOCK, at the final band's lock point
        lock_vctrl = lock_point(curve, vmid)
        held = Setting(final, cur, tail, code is None, lock_vctrl)
        tripped = logic_curves.in_lock_trip(cur, tail, code is None)
        trip = code_change(bench, held, Setting(final, *tripped, lock_vctrl, level=top, strobe=True), "trip")

        segments = [result for session in (cal["steps"] | cal["sessions"]).values() for result in session["segments"]]
        segments += [cal["check"]] + list(judged) + [held_drift]
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        extra = curves(bench, search) if args.curves else None
        if args.curves and cur > 0:
            # One cur code down in the running VCO, for the logic bench's plant
            step = code_change(bench, held, Setting(final, cur - 1, tail, code is None, lock_vctrl), "curstep")
            extra["cur_step"] = {"cur": cur, "tail": tail, "fallback": code is None, "band": final,
                                 "vctrl": lock_vctrl, "df_hz": step["df_hz"], "total_s": step["total_s"],
                                 "hit_s": step["hit_s"], "end_s": step["end_s"]}
        elif args.curves:
            extra["cur_step"] = None
    except (VcoError, MeasureError, comparator.LevelError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    tails = [run["tails"][level] for level in CODES]
    fallback = run["fallback"]
    for mode in ("tail", "fallback"):
        print(f"fmin_{mode}_ghz = {bands[mode]['fmin'] / 1e9:.4f}")
        print(f"fmax_{mode}_ghz = {bands[mode]['fmax'] / 1e9:.4f}")
        print(f"overlap_{mode}_pct = {bands[mode]['overlap']:.1f}")
        print(f"overlap_{mode}_pair = {bands[mode]['pair']}")
        print(f"overlap_{mode}_pair_simulated = {int(bands[mode]['pair_simulated'])}")
        print(f"overlap_{mode}_simulated_pct = {bands[mode]['simulated_overlap']:.1f}")
        print(f"overlap_{mode}_bands_simulated = {len(bands[mode]['simulated'])}")
        print(f"overlap_{mode}_fit_optimism_pct = {bands[mode]['optimism']:.1f}")
    print(f"stress_v = {worst['stress']:.3f}")
    print(f"stress_{'fallback' if code is None else 'tail'}_mode_v = {max(at_final['stress'], at_search['stress']):.3f}")
    print(f"stress_fallback_v = {max(fallback_final['stress'], fallback_search['stress']):.3f}")
    print(f"worst device: {worst['device']} ({worst['nets'][0]} to {worst['nets'][1]})")
    for block, (volts, device, nets) in sorted(worst["blocks"].items()):
        print(f"stress_{block}_v = {volts:.3f}")
    for level, session in sorted((cal["steps"] | cal["sessions"]).items()):
        print(f"amp_cur{level}_v = {session['tails'][4]['amp']:.4f}")
        print(f"core_ma_cur{level} = {session['tails'][4]['core_ma']:.3f}")
    for level in CODES:
        print(f"amp_tail{level}_v = {tails[level]['amp']:.4f}")
    print(f"amp_fallback_v = {fallback['amp']:.4f}")
    print(f"tail_fshift_mhz = {(tails[7]['f'] - tails[0]['f']) / 1e6:.2f}")
    print(f"tail_gain_pct = {(tails[tail]['amp'] / fallback['amp'] - 1) * 100:.2f}")
    print(f"tail_peak_code = {peak_code([result['amp'] for result in tails])}")
    print(f"tail_source_v = {at_search['tail_source_v']:.3f}")
    print(f"cal_cur_code = {cur}")
    print(f"cal_tail_code = {tail}")
    print(f"cal_fallback = {int(code is None)}")
    print(f"cal_band = {search}")
    print(f"cal_test_level = {cal['test_level']}")
    print(f"final_band = {final}")
    print(f"final_freq_ghz = {at_final['f'] / 1e9:.4f}")
    print(f"tail_phase_n_deg = {at_search['phase']['n']:.1f}")
    print(f"tail_phase_p_deg = {at_search['phase']['p']:.1f}")
    print(f"preset_match = {preset_match(preset, cur, code, final)}")
    print(f"stress_drift_v = {held_drift['stress']:.3f}")
    print(f"worst device after the drift: {held_drift['device']} ({held_drift['nets'][0]} to {held_drift['nets'][1]})")
    print(f"amp_drift_v = {held_drift['amp']:.4f}")
    print(f"trip_top_drift_v = {drift_trips.trips[top]:.4f}")
    # A trip of the top level there sets amp_high in lock.
    print(f"amp_high_drift = {int(trips_above(held_drift['amp'], drift_trips.trips, top))}")
    for level, value in sorted(trips.trips.items()):
        print(f"trip{level}_v = {value:.4f}")
    print(f"trip_common_v = {trips.common:.3f}")
    print(f"settle_ns = {max(result['settle'] for result in segments) * 1e9:.1f}")
    print(f"kvco_mhz_per_v = {slopes['mid'] / 1e6:.2f}")
    print(f"kvco_low_mhz_per_v = {slopes['low'] / 1e6:.2f}")
    print(f"kvco_high_mhz_per_v = {slopes['high'] / 1e6:.2f}")
    print(f"lock_vctrl_v = {lock_vctrl:.4f}")
    print(f"inlock_trip_codes = cur {tripped[0]}, tail {tripped[1]}, fallback {int(tripped[2])}")
    print(f"inlock_trip_ps = {abs(trip['hit_s']) * 1e12:.3f}")
    print(f"inlock_trip_signed_ps = {trip['hit_s'] * 1e12:.3f}")
    print(f"inlock_trip_total_ps = {trip['total_s'] * 1e12:.3f}")
    print(f"inlock_trip_end_ps = {trip['end_s'] * 1e12:.3f}")
    print(f"inlock_trip_mhz = {trip['df_hz'] / 1e6:.3f}")
    print(f"runs = {bench.runs}")
    print(f"reruns_without_klu = {bench.reruns}")
    bench_groups = {group: seconds for group, seconds in bench.cpu.items() if group not in ("curves", "curstep")}
    for group, seconds in sorted(bench_groups.items()):
        print(f"cpu_{group}_s = {seconds:.1f}")
    print(f"cpu_comparator_s = {cpu - sum(bench_groups.values()):.1f}")
    print(f"cpu_s = {cpu:.1f}")

    record = {"corner": bench.corner, "vdd": bench.vdd, "bands": bands, "kvco_curve": sorted(curve.items()),
              "kvco_band": final, "cur": cur, "tail": code, "amp_tail": [result["amp"] for result in tails],
              "f_tail": [result["f"] for result in tails], "amp_fallback": fallback["amp"]}
    (bench.folder / "vco.json").write_text(json.dumps(record, indent=1))
    if extra is not None:
        written = {"corner": bench.corner, "vdd": bench.vdd, "temp": float(need("SIGNOFF_TEMP")), "band": search,
                   "vmid": vmid, "amp_tail": extra["amp_tail"], "amp_fallback": extra["amp_fallback"],
                   "f_tail": extra["f_tail"], "f_fallback": extra["f_fallback"],
                   "trips": {str(level): value for level, value in sorted(trips.trips.items())},
                   "stress_code": top,
                   "calibration": {"cur": cur, "tail": tail, "fallback": code is None, "search_band": search, "final_band": final},
                   "cur_step": extra["cur_step"],
                   "bands": bands}
        (bench.folder / "curves.json").write_text(json.dumps(written, indent=1))
        print(f"curves_settle_ns = {extra['settle'] * 1e9:.1f}")
        print(f"curves_cpu_s = {bench.cpu.get('curves', 0.0):.1f}")
        if extra["cur_step"] is not None:
            for name in ("total_s", "hit_s", "end_s"):
                print(f"cur_step_{name[:-2]}_ps = {extra['cur_step'][name] * 1e12:.3f}")
            print(f"cur_step_mhz = {extra['cur_step']['df_hz'] / 1e6:.3f}")
            print(f"cur_step_cpu_s = {bench.cpu.get('curstep', 0.0):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
