import math
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice"]
BOLTZMANN = 1.380649e-23

F_NOMINAL = 3.2e9
STEPS_PER_CYCLE = 56          # at least 50 a cycle up to 3.5 GHz
NOISE_RUN = 20e-9
BIAS_POINTS = 32              # phases of the cycle at which .noise runs
BIAS_CYCLES = 8               # cycles averaged into each bias point
OFFSETS = np.logspace(4, 8, 41)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CONTROLS = re.compile(r"^(band\d|tail\d|cur\d|fallback|pd|amp_strobe|amp_level\d)$")


class IsfError(MeasureError):
    pass


# OSCILLATION

@dataclass
class Swing:
    f0: float                 # Hz
    a1: float                 # V, differential tank amplitude
    a2n: float                # V, 2f0 amplitude of the NMOS tail node
    a2p: float                # V, 2f0 amplitude of the PMOS tail node
    delta_n: float            # rad, 2f0 phase of ns away from -cos(2 phi)
    delta_p: float            # rad, 2f0 phase of ps away from +cos(2 phi)
    c1: float                 # F, differential tank capacitance
    c2n: float                # F
    c2p: float                # F
    vcm: float = 0.0          # V, tank common mode
    vn: float = 0.0           # V, mean of ns
    vp: float = 0.0           # V, mean of ps

    @property
    def denominator(self):
        return 1 + 4 * self.c2n / self.c1 * (self.a2n / self.a1) ** 2 + 4 * self.c2p / self.c1 * (self.a2p / self.a1) ** 2

    @property
    def q_max(self):
        return self.a1 * self.c1


# ANALYTIC ISF
# Every charge flows into the named node (tank: into outp, out of outn), and phi is zero at the rising zero
# crossing of outp - outn. The device functions take the charge into the source and out of the drain. The
# paper writes the PMOS tail voltage with the opposite sign to the NMOS one, so its tail term changes sign.

def tank(swing, phi):
    return np.cos(phi) / swing.denominator                                                          # (12)


def tail_n(swing, phi):
    return 2 * math.sqrt(2) * swing.a2n / swing.a1 * np.sin(2 * phi - swing.delta_n) / swing.denominator    # (14)


def tail_p(swing, phi):
    return -2 * math.sqrt(2) * swing.a2p / swing.a1 * np.sin(2 * phi - swing.delta_p) / swing.denominator   # (14)


def nmos(swing, phi):
    """NMOS with its drain on outn."""
    return (swing.a1 / 2 * np.cos(phi) + 2 * swing.a2n * np.sin(2 * phi - swing.delta_n)) / (swing.a1 * swing.denominator)  # (16)


def pmos(swing, phi):
    """PMOS with its drain on outp."""
    return (-swing.a1 / 2 * np.cos(phi) - 2 * swing.a2p * np.sin(2 * phi - swing.delta_p)) / (swing.a1 * swing.denominator)  # (17)


def device(kind, drain, full=False):
    """The ISF of a core device by type and drain side; the other side is the same function half a cycle on."""
    base, side = {("n", False): (nmos, "outn"), ("p", False): (pmos, "outp"),
                  ("n", True): (nmos_full, "outn"), ("p", True): (pmos_full, "outp")}[(kind, full)]
    if drain == side:
        return base
    return lambda swing, phi: base(swing, np.asarray(phi) + math.pi)


# COMPLETE TAIL TERMS
# The closed form (14) keeps only the tail voltage's own 2f0 term. While a device is on, a charge on its
# source node is shared with the tank through it, (6) with f from (13), and that term leads when the tail
# swing is small. These functions take the ISF through (A.2) from (6) and (13) as they stand.

def tail_voltage(swing, kind, phi):
    if kind == "n":
        return swing.vn - swing.a2n * np.cos(2 * phi - swing.delta_n)
    return swing.vp + swing.a2p * np.cos(2 * phi - swing.delta_p)


def tail_slope(swing, kind, phi):
    if kind == "n":
        return 2 * swing.a2n * np.sin(2 * phi - swing.delta_n)
    return -2 * swing.a2p * np.sin(2 * phi - swing.delta_p)


def smoothing(swing, kind, phi):
    """f of (13): difference of the pair's drain-source voltages over their sum."""
    return swing.a1 * np.sin(phi) / (2 * (tail_voltage(swing, kind, phi) - swing.vcm))


def tail_full(swing, kind, phi):
    c2 = swing.c2n if kind == "n" else swing.c2p
    f = smoothing(swing, kind, phi)
    g = np.minimum(np.abs(f), 1.0)
    shared = 2 * swing.c1 + c2
    delta_v1 = f / shared                                       # (6), per unit charge
    delta_v2 = g / shared + (1 - g) / c2
    return (swing.c1 * delta_v1 * np.cos(phi) + c2 / swing.a1 * delta_v2 * tail_slope(swing, kind, phi)) / swing.denominator


def tail_n_full(swing, phi):
    return tail_full(swing, "n", np.asarray(phi, float))


def tail_p_full(swing, phi):
    return tail_full(swing, "p", np.asarray(phi, float))


def nmos_full(swing, phi):
    """Drain term of (16) with the complete NMOS tail term for the source."""
    return np.cos(phi) / (2 * swing.denominator) + tail_n_full(swing, phi)


def pmos_full(swing, phi):
    """Drain term of (17) with the complete PMOS tail term for the source."""
    return -np.cos(phi) / (2 * swing.denominator) + tail_p_full(swing, phi)


def smeared(function, swing, phi, sigma):
    """The function averaged over a Gaussian kick of the given width (rad, one sigma)."""
    offsets = np.linspace(-4 * sigma, 4 * sigma, 41)
    weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    weights /= weights.sum()
    phi = np.asarray(phi, float)
    return sum(weight * function(swing, phi + offset) for offset, weight in zip(offsets, weights))


# WAVEFORM MEASUREMENTS

def zero_crossings(time, value):
    """Rising zero crossings of a differential voltage."""
    edges = measure.crossings(time, value, 0.0, "rise")
    if len(edges) < 3:
        raise IsfError(f"only {len(edges)} rising zero crossings, so no oscillation to measure")
    return edges


def phase_at(edges, times):
    """Oscillation phase (rad, 0 at a rising crossing) at each time, from the crossings either side."""
    edges, times = np.asarray(edges, float), np.atleast_1d(np.asarray(times, float))
    if np.any(times < edges[0]) or np.any(times >= edges[-1]):
        raise IsfError("a time lies outside the crossings, so its phase is unknown")
    index = np.searchsorted(edges, times, side="right") - 1
    return 2 * math.pi * (times - edges[index]) / (edges[index + 1] - edges[index])


def harmonic(time, value, edges, order, cycles=None):
    """Complex amplitude c of the given harmonic against the oscillation phase, so that the harmonic is
    Re(c exp(j order phi)). Whole cycles between crossings only; the last `cycles` of them when given."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = np.asarray(edges, float)
    if cycles is not None:
        edges = edges[-cycles - 1:]
    if len(edges) < 2:
        raise IsfError("no whole cycle to take a harmonic from")
    inside = (time >= edges[0]) & (time < edges[-1])
    if inside.sum() < 20 * (len(edges) - 1):
        raise IsfError(f"only {inside.sum()} samples in {len(edges) - 1} cycles")
    phi = phase_at(edges, time[inside])
    weight = value[inside] * np.exp(-1j * order * phi)
    # Integrate over phase, not time, so that unequal time steps do not bias the sum.
    unwrapped = np.unwrap(phi)
    return 2 * np.trapezoid(weight, unwrapped) / (unwrapped[-1] - unwrapped[0])


def cycle_average(time, value, edges, phases, cycles):
    """The value at each phase of the cycle, averaged over the last `cycles` cycles."""
    edges = np.asarray(edges, float)[-cycles - 1:]
    if len(edges) < 2:
        raise IsfError("no whole cycle to average")
    points = [edges[j] + np.asarray(phases) / (2 * math.pi) * (edges[j + 1] - edges[j]) for j in range(len(edges) - 1)]
    return np.mean([np.interp(at, time, value) for at in points], axis=0)


def crossing_shifts(reference, kicked):
    """Phase shift (rad, positive for an advance) of the kicked run at each crossing of the reference run.
    Both are {"rise": times, "fall": times} of the differential tank voltage. Returns (times, shifts, rising)."""
    times, shifts, rising = [], [], []
    for edge in ("rise", "fall"):
        ours, theirs = np.asarray(reference.get(edge, []), float), np.asarray(kicked.get(edge, []), float)
        if len(ours) < 3 or len(theirs) < 3:
            raise IsfError(f"too few {edge} crossings to measure a phase shift")
        period = np.median(np.diff(ours))
        index = np.clip(np.searchsorted(theirs, ours), 1, len(theirs) - 1)
        nearest = np.where(np.abs(theirs[index] - ours) < np.abs(theirs[index - 1] - ours), theirs[index], theirs[index - 1])
        if np.any(np.abs(nearest - ours) > period / 4):
            raise IsfError("a kicked crossing lies more than a quarter period from the reference; the kick is too large")
        times.append(ours)
        shifts.append(-2 * math.pi * (nearest - ours) / period)
        rising.append(np.full(len(ours), edge == "rise"))
    times, shifts, rising = np.concatenate(times), np.concatenate(shifts), np.concatenate(rising)
    order = np.argsort(times)
    return times[order], shifts[order], rising[order]


def kick_steps(times, shifts, rising, kick_times, width, before_span, after_span):
    """Phase step of each kick at its own instant, and the shift already there before it. The shift before
    the kick is a line through the crossings in the span before it, the shift after a quadratic through
    those in the span after it, which takes out the amplitude's relaxation. Each fit also has an offset
    between rising and falling crossings, because a kick can leave the two half cycles unequal for a
    while. Both are read at the kick. Crossings within `width` of the kick are skipped."""
    times, shifts = np.asarray(times, float), np.asarray(shifts, float)
    rising, kick_times = np.asarray(rising, bool), np.asarray(kick_times, float)
    if not (len(times) == len(shifts) == len(rising)):
        raise IsfError("crossing times, shifts and edge flags differ in length")
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= max(before_span, after_span) + 2 * width):
        raise IsfError("kicks must be in increasing order and more than a span apart")
    steps, before = [], []
    for kick in kick_times:
        pre = (times >= kick - width - before_span) & (times < kick - width)
        post = (times > kick + width) & (times <= kick + width + after_span)
        if pre.sum() < 4 or post.sum() < 5:
            raise IsfError(f"too few crossings around the kick at {kick * 1e9:.4f} ns ({pre.sum()} before, {post.sum()} after)")
        values = []
        for window, order in ((pre, 1), (post, 2)):
            offset = times[window] - kick
            edge = np.where(rising[window], 0.5, -0.5)
            columns = [offset ** power for power in range(order + 1)]
            if rising[window].any() and not rising[window].all():
                columns.append(edge)
            fit, *_ = np.linalg.lstsq(np.column_stack(columns), shifts[window], rcond=None)
            values.append(fit[0])
        before.append(values[0])
        steps.append(values[1] - values[0])
    return np.array(steps), np.array(before)


def rms_error_db(measured, model):
    """rms of the difference between measured and analytic samples, as dB over the analytic rms:
    20 log10(1 + rms(measured - model) / rms(model))."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.shape != model.shape or measured.size < 3:
        raise IsfError(f"need equal sets of at least 3 samples, got {measured.size} and {model.size}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise IsfError("a sample is not finite")
    scale = np.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise IsfError("the analytic function is zero at every sample")
    return 20 * math.log10(1 + np.sqrt(np.mean((measured - model) ** 2)) / scale)


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise IsfError("no figures to pick the worst from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise IsfError(f"figure {name} is {value!r}")
    name = max(figures, key=figures.get)
    return name, figures[name]


def noise_to_phase_noise(gamma, density, q_max, offsets):
    """L(offset) in dBc/Hz of a white current source of one-sided density (A^2/Hz, one value or one per
    phase) through its ISF (samples over one cycle): Gamma_rms^2 i^2 / (2 q_max^2 dw^2)."""
    gamma, density = np.asarray(gamma, float), np.asarray(density, float)
    if gamma.size < 8 or not np.all(np.isfinite(gamma)) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise IsfError("the ISF or the noise density is missing or not finite")
    weighted = np.mean(gamma ** 2 * density)
    offsets = np.asarray(offsets, float)
    return 10 * np.log10(weighted / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2))


def power_sum_db(levels):
    return 10 * np.log10(np.sum([10 ** (np.asarray(level) / 10) for level in levels], axis=0))


# NETLIST

def read_subckts(*paths):
    """Port lists and bodies of every .subckt in the files, with continuation lines joined."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise IsfError(f"{path} is missing")
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
            body = [line.split("$")[0].split() for line in match.group(3).splitlines()]
            body = [words for words in body if words and not words[0].startswith("*")]
            cells[match.group(1).lower()] = (match.group(2).split(), body)
    return cells


def instance_nodes(words, cells):
    """Nodes and cell of an X line (parameters dropped)."""
    words = [word for word in words if "=" not in word]
    return words[1:-1], words[-1].lower()


def connect(name, cell, cells, rename):
    if cell not in cells:
        raise IsfError(f"subcircuit {cell} is not in the netlist")
    ports = cells[cell][0]
    return f"{name} " + " ".join(rename(port) for port in ports) + f" {cell}"


# SIMULATION

class Runner:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = 0.0
        self.runs = 0

    def one(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        # The kit bins multi-finger devices by finger width only in the hsa mode, which ngspice reads from a
        # start-up file in the run folder before the deck.
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                            r"Unable to open|no such vector|could not find|not available", line)]
        if done.returncode or bad:
            raise IsfError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
        return folder, log

    def many(self, jobs, workers=2):
        """Runs (name, deck) pairs, at most `workers` at once. CPU counts every child waited for."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with ThreadPoolExecutor(max_workers=workers) as pool:
                results = list(pool.map(lambda job: self.one(*job), jobs))
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.runs += len(jobs)
        return results


# OSCILLATOR DECK

class Oscillator:
    """The VCO with its real loads (bias, comparator, quadrature divider, converters) at one set of codes."""

    def __init__(self, header, netlist, vdd, mode, cur, tail, band, vctrl=None):
        if mode not in ("tail", "fallback"):
            raise IsfError(f"mode must be tail or fallback, not {mode!r}")
        for label, code, top in (("cur", cur, 7), ("tail", tail, 7), ("band", band, 31)):
            if not isinstance(code, int) or not 0 <= code <= top:
                raise IsfError(f"{label} code must be an integer 0 to {top}, not {code!r}")
        self.header, self.netlist = Path(header), Path(netlist)
        self.files = [ROOT / name for name in ASSEMBLIES]
        self.cells = read_subckts(self.netlist, *self.files)
        for cell in ("vco", "vco_core", "coil_main", "coil_tail", "bias", "amp_cmp", "quad_div", "cml2cmos"):
            if cell not in self.cells:
                raise IsfError(f"subcircuit {cell} is missing from the netlist and assemblies")
        self.vdd, self.mode = float(vdd), mode
        self.vctrl = self.vdd / 2 if vctrl is None else vctrl
        self.codes = {"fallback": int(mode == "fallback"), "pd": 0, "amp_strobe": 0}
        self.codes |= {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
        self.codes |= {f"tail{bit}": (tail >> bit) & 1 for bit in range(3)}
        self.codes |= {f"cur{bit}": (cur >> bit) & 1 for bit in range(3)}
        self.core = self.core_map()

    # NETS OF THE CORE

    def core_map(self):
        """Core net -> deck vector, through the xcore line of the vco assembly."""
        vco_ports, vco_body = self.cells["vco"]
        lines = [words for words in vco_body if instance_nodes(words, self.cells)[1] == "vco_core"]
        if len(lines) != 1:
            raise IsfError(f"the vco assembly holds {len(lines)} vco_core instances, expected 1")
        nodes, _ = instance_nodes(lines[0], self.cells)
        self.core_name = lines[0][0]
        mapping = {}
        for port, net in zip(self.cells["vco_core"][0], nodes):
            mapping[port] = self.vco_vector(net)
        return mapping

    def vco_vector(self, net):
        ports = self.cells["vco"][0]
        if net in ports:
            return {"outp": "tankp", "outn": "tankn", "vss": "0"}.get(net, net)
        return f"xvco.{net}"

    def core_vector(self, net):
        return self.core.get(net, f"xvco.{self.core_name}.{net}")

    def pair(self):
        """The cross-coupled devices: (name, kind, drain side, [d g s b] vectors, kit line)."""
        devices = []
        for words in self.cells["vco_core"][1]:
            if not words[0].lower().startswith("x"):
                continue
            nodes, model = instance_nodes(words, self.cells)
            if len(nodes) != 4 or not re.search(r"[np]fet", model):
                continue
            drain, gate = self.core_vector(nodes[0]), self.core_vector(nodes[1])
            if {drain, gate} == {"tankp", "tankn"}:
                kind = "n" if "nfet" in model else "p"
                side = "outp" if drain == "tankp" else "outn"
                devices.append((words[0].lower(), kind, side, [self.core_vector(node) for node in nodes], words))
        kinds = sorted(kind for _, kind, *_ in devices)
        if kinds != ["n", "n", "p", "p"]:
            raise IsfError(f"expected two NMOS and two PMOS cross-coupled devices in vco_core, found {kinds}")
        return devices

    def tail_node(self, kind):
        for device_name, device_kind, side, vectors, words in self.pair():
            if device_kind == kind:
                return vectors[2]
        raise IsfError(f"no {kind} device")

    # DECKS

    def drivers(self, nodes):
        lines = ["", "* SUPPLY AND CONTROLS", f"vdd vdd 0 {self.vdd}"]
        for node in sorted(set(nodes)):
            if CONTROLS.match(node):
                level = self.codes.get(node, 0) * self.vdd
                lines += [f"v{node} {node}_drive 0 {level}", f"r{node} {node}_drive {node} 1k"]
        lines += [f"vvctrl vctrl_drive 0 {self.vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]
        return lines

    def circuit(self):
        def amp(port):
            level = re.match(r"level(\d)$", port)
            return {"inp": "tankp", "inn": "tankn", "strobe": "amp_strobe", "ok": "amp_ok", "vss": "0"}.get(
                port, f"amp_level{level.group(1)}" if level else port)

        def plain(port):
            return "0" if port == "vss" else port

        def on_tank(port):
            return {"outp": "tankp", "outn": "tankn", "vss": "0", "inp": "tankp", "inn": "tankn"}.get(port, port)

        def converter(positive, negative, out):
            return lambda port: {"inp": positive, "inn": negative, "out": out, "vss": "0"}.get(port, port)

        lines = ["", "* OSCILLATOR AND ITS LOADS",
                 connect("xbias", "bias", self.cells, plain),
                 connect("xvco", "vco", self.cells, on_tank),
                 connect("xamp", "amp_cmp", self.cells, amp),
                 connect("xquad", "quad_div", self.cells, on_tank),
                 connect("xconv0", "cml2cmos", self.cells, converter("ip", "in", "ck0")),
                 connect("xconv90", "cml2cmos", self.cells, converter("qp", "qn", "ck90")),
                 connect("xconv180", "cml2cmos", self.cells, converter("in", "ip", "ck180")),
                 connect("xconv270", "cml2cmos", self.cells, converter("qn", "qp", "ck270"))]
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        lines += ["rib_cp vdd ib_cp 35k"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]
        nodes = [node for line in lines[2:] for node in line.split()[1:-1]]
        return self.drivers(nodes) + lines

    def transient(self, stop, step, saves, kicks=()):
        """kicks: (name, into, out of, [(time, charge)], sigma) Gaussian charge pulses."""
        vdd = self.vdd
        lines = ["* montail isf oscillator", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.files]
        lines += self.circuit()
        lines += ["", "* START", f".ic v(tankp)={vdd / 2 + 0.2:.4f} v(tankn)={vdd / 2 - 0.2:.4f} "
                  f"v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
        if kicks:
            # The kicks are the bench's stimulus, not part of the oscillator. Gaussian pulses leave the time
            # step to the integrator, where a PWL would add three breakpoints a kick to every run.
            lines += ["", "* KICKS"]
        for name, into, out_of, pulses, sigma in kicks:
            terms = [f"{charge / (sigma * math.sqrt(2 * math.pi)):.6e}*exp(-0.5*((time-{time:.6e})/{sigma:.4e})^2)"
                     for time, charge in pulses]
            lines += [f"b{name} {out_of} {into} i=0"] if not terms else [f"b{name} {out_of} {into} i=" + terms[0]]
            lines += [f"+ +{term}" for term in terms[1:]]
        names = " ".join(f"v({vector})" for vector in saves)
        lines += ["", ".options klu", ".control", "set num_threads=1", "option method=trap", f"save {names}",
                  f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata waves.data {names}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def coil_inductance(self, instance_cell):
        inductors = [words for words in self.cells[instance_cell][1] if words[0].lower().startswith("l")]
        if not inductors:
            raise IsfError(f"{instance_cell} holds no inductor")
        return sum(spice_number(words[3]) for words in inductors)

    def tail_coil(self, node):
        """Cell of the coil on a tail node of the vco assembly."""
        for words in self.cells["vco"][1]:
            nodes, cell = instance_nodes(words, self.cells)
            if cell.startswith("coil") and self.vco_vector(nodes[0]) == node:
                return cell
        raise IsfError(f"no coil on {node}")

    # NOISE DECK

    def noise_deck(self, swing, bias):
        """.noise of the tank's and tails' passive networks and of each core device at every bias point."""
        lines = ["* montail isf noise", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.files]
        held = {}

        def hold(vector):
            if vector in ("0", "vdd") or CONTROLS.match(vector) or vector == "vctrl":
                return vector
            if vector not in bias["dc"]:
                raise IsfError(f"no bias for {vector}")
            node = "h_" + re.sub(r"\W", "_", vector)
            held[node] = bias["dc"][vector]
            return node

        # Passive networks: every instance of the vco assembly on the tank or a tail node, but the core,
        # and the core's own parts on the tail nodes but the pair. Their other nets are held at the
        # oscillator's mean voltages.
        networks = {"tank": ("tankp", "tankn"), "tail_n": (self.tail_node("n"),), "tail_p": (self.tail_node("p"),)}
        pair_names = {name for name, *_ in self.pair()}
        body, commands, impedances = [], [], []
        for source, watched in networks.items():
            local = {vector: f"{source}_{index}" for index, vector in enumerate(watched)}

            def name(vector, local=local):
                return local.get(vector) or hold(vector)

            for words in self.cells["vco"][1]:
                nodes, cell = instance_nodes(words, self.cells)
                vectors = [self.vco_vector(node) for node in nodes]
                if cell == "vco_core" or not set(vectors) & set(watched):
                    continue
                if source != "tank" and {"tankp", "tankn"} & set(vectors):
                    continue
                params = [word for word in words if "=" in word]
                body.append(" ".join([f"{words[0]}_{source}"] + [name(vector) for vector in vectors] + [cell] + params))
            for words in self.cells["vco_core"][1]:
                if words[0].lower() in pair_names:
                    continue
                nodes = element_nodes(words, self.cells)
                count = len(nodes)
                vectors = [self.core_vector(node) for node in nodes]
                if not set(vectors) & set(watched):
                    continue
                if {"tankp", "tankn"} & set(vectors) and source != "tank":
                    continue
                body.append(" ".join([f"{words[0]}_{source}"] + [name(vector) for vector in vectors] + words[1 + count:]))
            first = local[watched[0]]
            if source == "tank":
                second = local[watched[1]]
                body += [f"itest_{source} {second} {first} dc 0 ac 1",
                         f"lbias_{source} {first} h_tank_cm 1u"]
                held["h_tank_cm"] = bias["tank_cm"]
                output, frequency = f"v({first},{second})", swing.f0
            else:
                body += [f"itest_{source} 0 {first} dc 0 ac 1"]
                output, frequency = f"v({first})", 2 * swing.f0
            commands += [f"noise {output} itest_{source} lin 1 {frequency:.6e} {frequency:.6e}",
                         f"echo noise_result {source} 0 $&inoise_spectrum"]
            if source != "tank":
                impedances.append((source, first))

        # Each tail network's impedance at 2f0, from which its capacitance is taken. Every test source drives
        # its own network, and the networks share only held nets.
        commands += [f"ac lin 1 {2 * swing.f0:.6e} {2 * swing.f0:.6e}"]
        for source, node in impedances:
            commands += [f"let zr_{source} = real(v({node}))", f"let zi_{source} = imag(v({node}))",
                         f"echo ac_result {source} $&zr_{source} $&zi_{source}"]

        # Core devices: each alone, its terminals at the oscillator's voltages at each bias point, the drain
        # current read through a 1 ohm transresistance.
        for device_name, kind, side, vectors, words in self.pair():
            tag = device_name
            nodes = [f"{tag}_{terminal}" for terminal in "dgsb"]
            params = [word for word in words if "=" in word]
            model = instance_nodes(words, self.cells)[1]
            body += [f"v{tag}_d {tag}_dd 0 dc 0 ac 1", f"v{tag}_sense {tag}_dd {nodes[0]} 0",
                     f"h{tag}_sense {tag}_out 0 v{tag}_sense 1"]
            body += [f"v{tag}_{terminal} {node} 0 dc 0" for terminal, node in zip("gsb", nodes[1:])]
            body += [" ".join([f"{words[0]}_{tag}"] + nodes + [model] + params)]
            for point in range(len(bias["phases"])):
                for terminal, vector in zip("dgsb", vectors):
                    value = 0.0 if vector == "0" else self.vdd if vector == "vdd" else bias["points"][vector][point]
                    commands.append(f"alter v{tag}_{terminal} dc = {value:.6f}")
                commands += [f"noise v({tag}_out) v{tag}_d lin 1 {swing.f0:.6e} {swing.f0:.6e}",
                             f"echo noise_result {tag} {point} $&onoise_spectrum"]

        nodes = [node for line in body for node in line.split()[1:]]
        lines += self.drivers(nodes)
        lines += ["", "* HELD NETS"] + [f"v{node} {node} 0 dc {value:.6f}" for node, value in held.items()]
        lines += ["", "* NETWORKS AND DEVICES"] + body
        lines += ["", ".control", "set num_threads=1"] + commands + ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def spice_number(text):
    match = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise IsfError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
    suffix = match.group(2)
    suffix = "meg" if suffix.startswith("meg") else suffix[:1]
    return float(match.group(1)) * scale[suffix]


def read_impedances(log, names):
    """The ac_result lines of a noise run: {name: complex impedance}."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "ac_result":
            try:
                found[words[1]] = complex(float(words[2]), float(words[3]))
            except ValueError:
                raise IsfError(f"unreadable impedance line: {line.strip()}") from None
    for name in names:
        if name not in found or not np.isfinite(found[name]) or found[name] == 0:
            raise IsfError(f"impedance of {name} is missing or not finite")
    return {name: found[name] for name in names}


def network_capacitance(impedance, omega, inductance):
    """Capacitance of a network of a coil and capacitors from its impedance, the coil's loss left out."""
    capacitance = ((1 / impedance).imag + 1 / (omega * inductance)) / omega
    if not capacitance > 0:
        raise IsfError(f"the network reads {capacitance * 1e15:.1f} fF, not a capacitance")
    return capacitance


def read_noise(log, names, points):
    """The noise_result lines of a noise run: {name: array over points}."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "noise_result":
            try:
                found[(words[1], int(words[2]))] = float(words[3])
            except ValueError:
                raise IsfError(f"unreadable noise line: {line.strip()}") from None
    result = {}
    for name in names:
        count = points.get(name, 1)
        values = [found.get((name, point)) for point in range(count)]
        if any(value is None for value in values):
            raise IsfError(f"noise result of {name} is missing")
        values = np.array(values)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise IsfError(f"noise result of {name} is not a finite density")
        result[name] = values
    return result


# SWING AND BIAS FROM A RUN

def measure_swing(oscillator, waves, cycles):
    time, positive = waves["tankp"]
    _, negative = waves["tankn"]
    difference = positive - negative
    edges = zero_crossings(time, difference)
    settled = edges[edges > time[-1] / 2]
    if len(settled) < cycles + 1:
        raise IsfError(f"only {len(settled)} crossings in the second half of the run")
    f0 = (cycles) / (settled[-1] - settled[-cycles - 1])
    a1 = abs(harmonic(time, difference, settled, 1, cycles))
    node_n, node_p = oscillator.tail_node("n"), oscillator.tail_node("p")
    second_n = harmonic(time, waves[node_n][1], settled, 2, cycles)
    second_p = harmonic(time, waves[node_p][1], settled, 2, cycles)
    l1 = oscillator.coil_inductance("coil_main")
    l2n = oscillator.coil_inductance(oscillator.tail_coil(node_n))
    l2p = oscillator.coil_inductance(oscillator.tail_coil(node_p))
    omega = 2 * math.pi * f0
    # ns sits at -a2n cos(2 phi - delta_n), ps at +a2p cos(2 phi - delta_p).
    mean = {name: harmonic(time, values, settled, 0, cycles).real / 2
            for name, values in (("cm", (positive + negative) / 2), ("n", waves[node_n][1]), ("p", waves[node_p][1]))}
    return Swing(f0=f0, a1=a1, a2n=abs(second_n), a2p=abs(second_p),
                 delta_n=float(np.angle(-np.conj(second_n))), delta_p=float(np.angle(np.conj(second_p))),
                 c1=1 / (omega ** 2 * l1), c2n=1 / ((2 * omega) ** 2 * l2n), c2p=1 / ((2 * omega) ** 2 * l2p),
                 vcm=mean["cm"], vn=mean["n"], vp=mean["p"]), settled


def bias_points(waves, edges, vectors):
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    points, dc = {}, {}
    for vector in vectors:
        time, value = waves[vector]
        points[vector] = cycle_average(time, value, edges, phases, BIAS_CYCLES)
        dc[vector] = float(np.mean(points[vector]))
    time, positive = waves["tankp"]
    _, negative = waves["tankn"]
    tank_cm = float(np.mean(cycle_average(time, (positive + negative) / 2, edges, phases, BIAS_CYCLES)))
    return {"phases": phases, "points": points, "dc": dc, "tank_cm": tank_cm}


# PHASE NOISE

def element_nodes(words, cells):
    if words[0][0].lower() in "clr":
        return words[1:3]
    return instance_nodes(words, cells)[0]


def noise_vectors(oscillator):
    """Every deck vector that the noise deck holds at a bias value."""
    vectors = {"tankp", "tankn"}
    nets = list(oscillator.cells["vco_core"][0])
    nets += [net for words in oscillator.cells["vco_core"][1] for net in element_nodes(words, oscillator.cells)]
    for net in nets:
        vectors.add(oscillator.core_vector(net))
    for words in oscillator.cells["vco"][1]:
        for net in instance_nodes(words, oscillator.cells)[0]:
            vectors.add(oscillator.vco_vector(net))
    return sorted(vector for vector in vectors if vector not in ("0", "vdd") and not CONTROLS.match(vector))


def phase_noise(oscillator, swing, bias, densities, complete=True, offsets=OFFSETS):
    """Phase noise by source. complete picks the tail and device terms from (6) and (13) over (14), (16), (17)."""
    phases = bias["phases"]
    tails = (tail_n_full, tail_p_full) if complete else (tail_n, tail_p)
    by_source = {
        "tank": noise_to_phase_noise(tank(swing, phases), densities["tank"], swing.q_max, offsets),
        "tail_n": noise_to_phase_noise(tails[0](swing, phases), densities["tail_n"], swing.q_max, offsets),
        "tail_p": noise_to_phase_noise(tails[1](swing, phases), densities["tail_p"], swing.q_max, offsets),
    }
    for kind, label in (("n", "nmos"), ("p", "pmos")):
        parts = [noise_to_phase_noise(device(kind, side, complete)(swing, phases), densities[name], swing.q_max, offsets)
                 for name, device_kind, side, _, _ in oscillator.pair() if device_kind == kind]
        by_source[label] = power_sum_db(parts)
    return power_sum_db(list(by_source.values())), by_source


def oscillate(runner, oscillator, name, stop, cycles=BIAS_CYCLES):
    step = 1 / (STEPS_PER_CYCLE * F_NOMINAL)
    vectors = noise_vectors(oscillator)
    [(folder, log)] = runner.many([(name, oscillator.transient(stop, step, vectors))], workers=1)
    waves = measure.read_columns(folder / "waves.data", vectors)
    swing, edges = measure_swing(oscillator, waves, cycles)
    return swing, edges, waves, vectors


def noise_of(runner, oscillator, name, swing, edges, waves, vectors):
    bias = bias_points(waves, edges, vectors)
    [(folder, log)] = runner.many([(name, oscillator.noise_deck(swing, bias))], workers=1)
    return bias, densities_of(oscillator, log, swing)


def densities_of(oscillator, log, swing):
    """Noise densities (A^2/Hz) of a noise run, and the tail capacitances set in swing from its impedances."""
    points = {device_name: BIAS_POINTS for device_name, *_ in oscillator.pair()}
    names = ["tank", "tail_n", "tail_p"] + list(points)
    # Each line holds a spectral density in A/sqrt(Hz) (1 ohm for the devices).
    densities = {key: value ** 2 for key, value in read_noise(log, names, points).items()}
    impedances = read_impedances(log, ["tail_n", "tail_p"])
    omega = 4 * math.pi * swing.f0
    for kind in ("n", "p"):
        coil = oscillator.coil_inductance(oscillator.tail_coil(oscillator.tail_node(kind)))
        setattr(swing, f"c2{kind}", network_capacitance(impedances[f"tail_{kind}"], omega, coil))
    return densities


def vco_phase_noise(workdir, header, netlist, vdd, mode, cur, tail, band):
    """VCO phase noise at its running frequency from the analytic ISF and .noise at the cycle's bias points,
    without kicks. Returns (offsets in Hz, L in dBc/Hz, {source: L}, CPU seconds). White noise only."""
    runner = Runner(Path(workdir) / f"noise_{mode}")
    oscillator = Oscillator(header, netlist, vdd, mode, cur, tail, band)
    swing, edges, waves, vectors = oscillate(runner, oscillator, "transient", NOISE_RUN)
    bias, densities = noise_of(runner, oscillator, "noise", swing, edges, waves, vectors)
    total, by_source = phase_noise(oscillator, swing, bias, densities)
    return OFFSETS.copy(), total, by_source, runner.cpu
