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
PHASE_NOISE_RUN = 10e-9       # the model's estimate; its swing is within 0.5 % of a 20 ns run's
BIAS_POINTS = 32              # phases of the cycle at which .noise runs
BIAS_CYCLES = 8               # cycles averaged into each bias point
OFFSETS = np.logspace(4, 8, 41)
START_KICK = 8e-3             # start-up pulse across the tank, about 0.3 V on its 1.3 pF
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


def noise_to_phase_noise(gamma, density, q_max, offsets, low=None):
    """L(offset) in dBc/Hz of a white current source of one-sided density (A^2/Hz, one value or one per
    phase) through its ISF (samples over one cycle): Gamma_rms^2 i^2 / (2 q_max^2 dw^2). When the density
    at low frequency differs from that near the harmonics, low (phases x offsets) replaces it in the ISF's
    dc term."""
    gamma, density = np.asarray(gamma, float), np.asarray(density, float)
    if gamma.size < 8 or not np.all(np.isfinite(gamma)) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise IsfError("the ISF or the noise density is missing or not finite")
    offsets = np.asarray(offsets, float)
    weighted = np.mean(gamma ** 2 * density)
    if low is not None:
        low = checked_spectrum(low, gamma.size, offsets.size)
        weighted = weighted - np.mean(gamma * np.sqrt(density)) ** 2 + np.mean(gamma[:, None] * np.sqrt(low), axis=0) ** 2
    return 10 * np.log10(weighted / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2))


def flicker_to_phase_noise(gamma, density, q_max, offsets):
    """L(offset) in dBc/Hz of a low-frequency noise through the ISF's dc term: the density (phases x
    offsets, A^2/Hz at each offset) modulates the same noise at every phase, so the phase drifts at
    mean(Gamma sqrt(i^2)) / q_max and L = mean(Gamma sqrt(i^2))^2 / (2 q_max^2 dw^2)."""
    gamma = np.asarray(gamma, float)
    offsets = np.asarray(offsets, float)
    if gamma.size < 8 or not np.all(np.isfinite(gamma)):
        raise IsfError("the ISF is missing or not finite")
    density = checked_spectrum(density, gamma.size, offsets.size)
    drift = np.mean(gamma[:, None] * np.sqrt(density), axis=0)
    return 10 * np.log10(drift ** 2 / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2))


def checked_spectrum(density, phases, offsets):
    density = np.asarray(density, float)
    if density.shape != (phases, offsets):
        raise IsfError(f"a spectrum holds {density.shape} values, expected {phases} phases by {offsets} offsets")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise IsfError("a spectrum is not a finite density")
    return density


def power_sum_db(levels):
    return 10 * np.log10(np.sum([10 ** (np.asarray(level) / 10) for level in levels], axis=0))


def crossover(frequencies, falling, flat):
    """Frequency at which the level `falling` (dB) meets `flat`, by interpolation in log frequency, or by a
    straight line through the two nearest points when they do not meet inside the range."""
    frequencies = np.log10(np.asarray(frequencies, float))
    difference = np.asarray(falling, float) - np.asarray(flat, float)
    if difference.shape != frequencies.shape or difference.size < 2 or not np.all(np.isfinite(difference)):
        raise IsfError("the levels to compare are missing, unequal or not finite")
    change = np.nonzero((difference[:-1] >= 0) & (difference[1:] < 0))[0]
    if len(change):
        index = change[0]
    else:
        index = 0 if difference[0] < 0 else len(difference) - 2
    slope = (difference[index + 1] - difference[index]) / (frequencies[index + 1] - frequencies[index])
    if not slope < 0:
        raise IsfError("the levels do not converge with frequency, so they have no crossover")
    return 10 ** (frequencies[index] - difference[index] / slope)


def nyquist(admittance, temperature):
    """One-sided noise current density (A^2/Hz) of a passive network from its admittance: 4 k T Re(Y)."""
    conductance = complex(admittance).real
    if not conductance >= 0 or not math.isfinite(conductance):
        raise IsfError(f"a passive network reads a conductance of {conductance:.4g} S")
    return 4 * BOLTZMANN * temperature * conductance


def figure_of_merit(level, f0, offset, power):
    """FoM in dBc/Hz from L (dBc/Hz) at the offset and the DC power (W)."""
    if not power > 0:
        raise IsfError(f"the core power is {power!r} W")
    return -level + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)


def fom_limit(q, temperature):
    """The figure of merit of a tank of quality factor q with no other noise at full efficiency,
    10 log10(2 Q^2 1 mW / (k T)), eq. (1) of the reference paper."""
    if not q > 0 or not temperature > 0:
        raise IsfError(f"quality factor {q!r} or temperature {temperature!r} is not positive")
    return 10 * math.log10(2 * q ** 2 * 1e-3 / (BOLTZMANN * temperature))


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

SUPPLY_METER = "vcore_supply"
NETWORK_NAMES = {"coil_main": "coil", "vco_bank": "bank", "vco_varactor": "varactor",
                 "amp_cmp": "comparator", "quad_div": "divider", "cml2cmos": "converter"}


@dataclass
class Element:
    level: str                # core, vco (the assembly around the core) or deck (around the vco)
    name: str
    vectors: list             # deck vector of each node
    tail: list                # model or cell and parameters, or the value

    def line(self, rename, suffix):
        return " ".join([f"{self.name}_{suffix}"] + [rename(vector) for vector in self.vectors] + self.tail)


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

    def elements(self):
        """Every element of the oscillator but the pair: the core's own, the instances of the vco assembly
        around the core, and the instances and elements of the deck around the vco."""
        pair_names = {name for name, *_ in self.pair()}
        found = []
        for words in self.cells["vco_core"][1]:
            if words[0].lower() in pair_names:
                continue
            nodes = element_nodes(words, self.cells)
            found.append(Element("core", words[0].lower(), [self.core_vector(node) for node in nodes], words[1 + len(nodes):]))
        for words in self.cells["vco"][1]:
            nodes, cell = instance_nodes(words, self.cells)
            if cell == "vco_core":
                continue
            found.append(Element("vco", words[0].lower(), [self.vco_vector(node) for node in nodes],
                                 [cell] + [word for word in words if "=" in word]))
        return found + self.deck_elements()

    # DECKS

    def drivers(self, nodes):
        lines = ["", "* SUPPLY AND CONTROLS", f"vdd vdd 0 {self.vdd}"]
        for node in sorted(set(nodes)):
            if CONTROLS.match(node):
                level = self.codes.get(node, 0) * self.vdd
                lines += [f"v{node} {node}_drive 0 {level}", f"r{node} {node}_drive {node} 1k"]
        lines += [f"vvctrl vctrl_drive 0 {self.vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]
        return lines

    def deck_elements(self):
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

        found = []
        for name, cell, rename in (("xbias", "bias", plain), ("xamp", "amp_cmp", amp), ("xquad", "quad_div", on_tank),
                                   ("xconv0", "cml2cmos", converter("ip", "in", "ck0")),
                                   ("xconv90", "cml2cmos", converter("qp", "qn", "ck90")),
                                   ("xconv180", "cml2cmos", converter("in", "ip", "ck180")),
                                   ("xconv270", "cml2cmos", converter("qn", "qp", "ck270"))):
            found.append(Element("deck", name, [rename(port) for port in self.cells[cell][0]], [cell]))
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        found.append(Element("deck", "rib_cp", ["vdd", "ib_cp"], ["35k"]))
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            found.append(Element("deck", f"xload_{pin}", [pin, "0"], ["sky130_fd_pr__cap_mim_m3_1", "w=2.74", "l=2.74"]))
        return found

    def circuit(self):
        vco_ports = [{"outp": "tankp", "outn": "tankn", "vss": "0", "vdd": "vdd_core"}.get(port, port)
                     for port in self.cells["vco"][0]]
        lines = ["", "* OSCILLATOR AND ITS LOADS", " ".join(["xvco"] + vco_ports + ["vco"])]
        lines += [" ".join([element.name] + element.vectors + element.tail) for element in self.deck_elements()]
        # A 0 V source meters the VCO's own supply current for the figure of merit.
        lines += [f"{SUPPLY_METER} vdd vdd_core 0"]
        nodes = [node for line in lines[2:] for node in line.split()[1:-1]]
        return self.drivers(nodes) + lines

    def transient(self, stop, step, saves, kicks=()):
        """kicks: (name, into, out of, [(time, charge)], sigma) Gaussian charge pulses. saves are node vectors,
        or source currents written i(name)."""
        vdd = self.vdd
        lines = ["* montail isf oscillator", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.files]
        lines += self.circuit()
        # The tank starts at its operating point from a current pulse (see kick_source in model/loop.py).
        lines += ["", "* START", f"ikick tankp tankn pulse(0 {START_KICK} 5.000e-11 20p 20p 4.000e-11)",
                  f".ic v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
        if kicks:
            # The kicks are the bench's stimulus, not part of the oscillator. Gaussian pulses leave the time
            # step to the integrator, where a PWL would add three breakpoints a kick to every run.
            lines += ["", "* KICKS"]
        for name, into, out_of, pulses, sigma in kicks:
            terms = [f"{charge / (sigma * math.sqrt(2 * math.pi)):.6e}*exp(-0.5*((time-{time:.6e})/{sigma:.4e})^2)"
                     for time, charge in pulses]
            lines += [f"b{name} {out_of} {into} i=0"] if not terms else [f"b{name} {out_of} {into} i=" + terms[0]]
            lines += [f"+ +{term}" for term in terms[1:]]
        names = " ".join(vector if vector.startswith("i(") else f"v({vector})" for vector in saves)
        # The default solver, not KLU: under KLU the varactor model's inner nodes can take a wrong Newton iterate
        # at the start's femtosecond steps and overflow its cosh, on one machine and not another (an ff phase-noise
        # run in CI did; varactor-cosh-tank-start and isf-default-solver notes). These decks hold the oscillator
        # and its loads alone: a 10 ns phase-noise run costs 8.8 against 7.6 CPU-s at ff, the isf bench about
        # 60 CPU-s a corner more.
        lines += ["", ".control", "set num_threads=1", "option method=trap", f"save {names}",
                  f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata waves.data {names}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def coil_inductance(self, instance_cell):
        inductors = [words for words in self.cells[instance_cell][1] if words[0].lower().startswith("l")]
        if not inductors:
            raise IsfError(f"{instance_cell} holds no inductor")
        return sum(spice_number(words[3]) for words in inductors)

    def tail_coil(self, node):
        """Cell of the coil on a tail node of the vco assembly."""
        return self.tail_coil_line(node)[0]

    def tail_coil_line(self, node):
        """Cell of the coil on a tail node and the vector at its other end."""
        for words in self.cells["vco"][1]:
            nodes, cell = instance_nodes(words, self.cells)
            vectors = [self.vco_vector(net) for net in nodes[:2]]
            if cell.startswith("coil") and node in vectors:
                return cell, vectors[1 - vectors.index(node)]
        raise IsfError(f"no coil on {node}")

    # NOISE DECKS
    # Each network or device sits alone with its other nets held at the oscillator's voltages by ideal
    # sources, so that a test source sees nothing else. The held sources are fixtures of the estimate.

    def deck_start(self, title):
        lines = [f"* montail isf {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        return lines + [f'.include "{path}"' for path in self.files]

    def deck_end(self, lines, body, held, commands):
        nodes = [node for line in body for node in line.split()[1:]]
        lines += self.drivers(nodes)
        lines += ["", "* HELD NETS"] + [f"v{node} {node} 0 dc {value:.6f}" for node, value in held.items()]
        lines += ["", "* NETWORKS AND DEVICES"] + body
        lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"] + commands
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def holder(self, bias, held):
        def hold(vector):
            if vector in ("0", "vdd") or CONTROLS.match(vector) or vector == "vctrl":
                return vector
            if vector not in bias["dc"]:
                raise IsfError(f"no bias for {vector}")
            node = "h_" + re.sub(r"\W", "_", vector)
            held[node] = bias["dc"][vector]
            return node
        return hold

    def tank_networks(self):
        """Every element on the tank but the pair, in groups that are each a source of their own: the
        instances of the vco assembly and the loads of the deck by cell, the core's wiring with the coil."""
        groups = {}
        for element in self.elements():
            if not {"tankp", "tankn"} & set(element.vectors):
                continue
            group = "coil" if element.level == "core" else NETWORK_NAMES.get(element.tail[0], element.tail[0])
            groups.setdefault(group, []).append(element)
        if "coil" not in groups:
            raise IsfError("no coil across the tank")
        return groups

    def tail_networks(self):
        """The tail nodes' own networks: every element on a tail node but the pair and the tank's."""
        networks = {}
        for kind in ("n", "p"):
            node = self.tail_node(kind)
            networks[f"tail_{kind}"] = (node, [element for element in self.elements() if element.level != "deck"
                                               and node in element.vectors and not {"tankp", "tankn"} & set(element.vectors)])
        return networks

    def networks_deck(self, swing, bias):
        """.ac of the tank's and tails' networks, each alone, at f0 and 2f0, and .noise of the loads on the tank."""
        lines = self.deck_start("noise networks")
        held, body, commands = {}, [], []
        hold = self.holder(bias, held)
        held["h_tank_cm"] = bias["tank_cm"]
        groups = self.tank_networks()
        for group, members in groups.items():
            local = {"tankp": f"{group}_p", "tankn": f"{group}_n"}
            body += [element.line(lambda vector, local=local: local.get(vector) or hold(vector), group) for element in members]
            # The fixture's coils set the common mode and carry no noise.
            body += [f"itest_{group} {group}_n {group}_p dc 0 ac 1", f"lbias_{group}_p {group}_p h_tank_cm 1u",
                     f"lbias_{group}_n {group}_n h_tank_cm 1u"]
        commands += [f"ac lin 1 {swing.f0:.6e} {swing.f0:.6e}"]
        for group in groups:
            commands += [f"let zr_{group} = real(v({group}_p) - v({group}_n))", f"let zi_{group} = imag(v({group}_p) - v({group}_n))",
                         f"echo ac_result {group} $&zr_{group} $&zi_{group}"]

        tails = self.tail_networks()
        for source, (node, members) in tails.items():
            local = {node: f"{source}_0"}
            body += [element.line(lambda vector, local=local: local.get(vector) or hold(vector), source) for element in members]
            body += [f"itest_{source} 0 {source}_0 dc 0 ac 1"]
        # Each tail network's impedance at 2f0, from which its capacitance is taken.
        commands += [f"ac lin 1 {2 * swing.f0:.6e} {2 * swing.f0:.6e}"]
        for source in tails:
            commands += [f"let zr_{source} = real(v({source}_0))", f"let zi_{source} = imag(v({source}_0))",
                         f"echo ac_result {source} $&zr_{source} $&zi_{source}"]

        for group in self.load_groups():
            commands += [f"noise v({group}_p,{group}_n) itest_{group} lin 1 {swing.f0:.6e} {swing.f0:.6e}",
                         f"echo noise_result {group} 0 $&inoise_spectrum"]
        return self.deck_end(lines, body, held, commands)

    def load_groups(self):
        return [group for group, members in self.tank_networks().items() if members[0].level == "deck"]

    def pair_deck(self, swing, bias):
        """Each core device alone, its terminals at the oscillator's voltages at each bias point: the drain's
        noise current at f0, and its spectrum over the offsets by device part, through a 1 ohm transresistance."""
        lines = self.deck_start("noise pair")
        body, commands = [], []
        low, high = OFFSETS[0], OFFSETS[-1]
        per_decade = round((len(OFFSETS) - 1) / math.log10(high / low))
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
                # Only a noise run with a summary keeps each device's parts, and its spectrum is noise1 once
                # the older plots are gone.
                commands += ["destroy all", f"noise v({tag}_out) v{tag}_d dec {per_decade} {low:.6e} {high:.6e} 1",
                             "setplot noise1", f"wrdata {tag}_{point:02d}.data all"]
        return self.deck_end(lines, body, {}, commands)

    def supply_side(self):
        """Kind of the tail node fed by a tail current source, and the node at the far end of its coil; None
        when both coils end on a rail."""
        sides = []
        for kind in ("n", "p"):
            cell, far = self.tail_coil_line(self.tail_node(kind))
            if far not in ("0", "vdd"):
                sides.append((kind, far))
        if len(sides) > 1:
            raise IsfError("both tail coils end on a current source; the estimate takes one tail source")
        return sides[0] if sides else None

    def supply_network(self):
        """The tail current source and what feeds it, grown net by net from the far end of the tail coil:
        {element name: (group, element)} and the nets inside. The core's elements make up the mirror, the
        deck's (the bias block) the bias, and those that join the tail node to the source the link."""
        side = self.supply_side()
        if side is None:
            return None, {}, set()
        kind, far = side
        node = self.tail_node(kind)
        tails = {self.tail_node("n"), self.tail_node("p")}
        blocked = {"0", "vdd", "vctrl", "tankp", "tankn"} | tails
        inside, taken, grown = {far}, {}, True
        elements = self.elements()
        while grown:
            grown = False
            for element in elements:
                if element.name in taken or not set(element.vectors) & inside:
                    continue
                nets = set(element.vectors)
                if nets & {"tankp", "tankn"} or nets & (tails - {node}):
                    continue
                if node in nets:
                    taken[element.name] = ("link", element)
                    continue
                if element.level == "deck":
                    taken[element.name] = ("bias", element)
                    continue
                taken[element.name] = ("mirror", element)
                for vector in nets - blocked:
                    if not CONTROLS.match(vector) and vector not in inside:
                        inside.add(vector)
                        grown = True
        if not any(group == "mirror" for group, _ in taken.values()):
            raise IsfError(f"nothing drives {far}")
        return (kind, node, far), taken, inside

    def supply_deck(self, swing, bias):
        """The tail source with its bias, the tail node held at each bias point through a 1 ohm
        transresistance: its noise current into the tail node at 2f0 and over the offsets, by device."""
        (side, taken, inside) = self.supply_network()
        if side is None:
            return None
        kind, node, far = side
        lines = self.deck_start("noise supply")
        held, body, commands = {}, [], []
        hold = self.holder(bias, held)

        def rename(vector):
            if vector == node:
                return "supply_tail"
            if vector in inside:
                return "s_" + re.sub(r"\W", "_", vector)
            return hold(vector)

        body += [element.line(rename, group) for group, element in taken.values()]
        body += ["vsupply supply_hold 0 dc 0 ac 1", "vsupply_sense supply_hold supply_tail 0",
                 "hsupply supply_out 0 vsupply_sense 1"]
        # The tail node is held so that the far end sits at its own voltage at each point: the coil's mean
        # drop is taken off.
        drop = bias["dc"][far] - bias["dc"][node]
        low, high = OFFSETS[0], OFFSETS[-1]
        per_decade = round((len(OFFSETS) - 1) / math.log10(high / low))
        commands += [f"alter vsupply dc = {bias['dc'][far] - drop:.6f}", "op", "let supply_current = i(vsupply_sense)",
                     "echo op_result supply $&supply_current"]
        for point in range(len(bias["phases"])):
            commands += [f"alter vsupply dc = {bias['points'][far][point] - drop:.6f}",
                         "destroy all", f"noise v(supply_out) vsupply dec {per_decade} {low:.6e} {high:.6e} 1",
                         "setplot noise1", f"wrdata supply_{point:02d}_low.data all",
                         "destroy all", f"noise v(supply_out) vsupply lin 1 {2 * swing.f0:.6e} {2 * swing.f0:.6e} 1",
                         "setplot noise1", f"wrdata supply_{point:02d}_high.data all"]
        return self.deck_end(lines, body, held, commands)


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


def read_parts(path, frequencies):
    """A wrdata file of a noise run with its summary: {column: density (A^2/Hz, 1 ohm)} of every part of
    every device, at the given frequencies. The device totals, the input-referred spectrum and the
    frequency columns are dropped, and the parts must add up to the output spectrum."""
    path = Path(path)
    try:
        with open(path) as handle:
            names = handle.readline().split()
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError:
        raise IsfError(f"{path}: no noise file; the noise run did not finish") from None
    except ValueError as error:
        raise IsfError(f"{path}: unreadable noise file ({error})") from None
    if not names or rows.shape[1] != len(names) or names[0] != "frequency":
        raise IsfError(f"{path}: {rows.shape[1]} columns against {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(rows < 0):
        raise IsfError(f"{path}: a density is not finite")
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    if rows.shape[0] != frequencies.size or not np.allclose(rows[:, 0], frequencies, rtol=1e-6):
        raise IsfError(f"{path}: the noise run's frequencies are not the expected {frequencies.size}")
    columns = {name: rows[:, index] for index, name in enumerate(names) if name.startswith("onoise")}
    if "onoise_spectrum" not in columns:
        raise IsfError(f"{path}: no output spectrum")
    spectrum = columns.pop("onoise_spectrum") ** 2
    # A device's total is also listed as a column, and each of its parts begins with its name.
    totals = {name for name in columns if any(other.startswith(name + ".") or other.startswith(name + "_")
                                                  for other in columns if other != name)}
    parts = {name: values ** 2 for name, values in columns.items() if name not in totals}
    if not parts:
        raise IsfError(f"{path}: no device parts; the noise run needs a summary")
    total = np.sum(list(parts.values()), axis=0)
    if not np.allclose(total, spectrum, rtol=1e-3, atol=1e-40):
        raise IsfError(f"{path}: the device parts add up to {np.max(total / np.maximum(spectrum, 1e-300)):.4g} of the spectrum")
    return parts


def part_sums(parts, group=None):
    """White and 1/f densities of the parts of one group (named by the suffix of the instance, as
    xmta_mirror), or of all parts."""
    white, flicker, found = 0.0, 0.0, False
    for name, density in parts.items():
        if group is not None and not re.search(rf"_{group}(?=[._]|$)", name):
            continue
        found = True
        if name.endswith("1overf"):
            flicker = flicker + density
        else:
            white = white + density
    if not found:
        raise IsfError(f"no noise part of group {group}")
    return np.asarray(white, float), np.asarray(flicker, float)


def read_temperature(header):
    """Circuit temperature (K) from the .temp line that signoff writes into the header."""
    header = Path(header)
    if not header.is_file():
        raise IsfError(f"{header} is missing")
    found = re.findall(r"^\s*\.temp\s+([-+]?[\d.]+(?:e[-+]?\d+)?)", header.read_text(), re.M | re.I)
    if not found:
        raise IsfError(f"{header} sets no temperature")
    return float(found[-1]) + 273.15


def read_op(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["op_result", name]:
            try:
                value = float(words[2])
            except ValueError:
                raise IsfError(f"unreadable operating point line: {line.strip()}") from None
            if math.isfinite(value):
                return value
    raise IsfError(f"operating point {name} is missing or not finite")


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



def supply_power(waves, edges, vdd, cycles=BIAS_CYCLES):
    """The VCO's own DC power (W): vdd times its metered supply current over the last whole cycles."""
    time, current = waves[f"i({SUPPLY_METER})"]
    mean = harmonic(time, current, edges, 0, cycles).real / 2
    if not mean > 0:
        raise IsfError(f"the VCO draws {mean * 1e3:.4g} mA from its supply")
    return vdd * mean


# PHASE NOISE

@dataclass
class Spectrum:
    """Noise of one source at the cycle's bias points (A^2/Hz)."""
    high: np.ndarray          # phases, white density near the harmonics
    low: np.ndarray           # phases x offsets, white density at each offset
    flicker: np.ndarray       # phases x offsets, 1/f density at each offset


@dataclass
class Densities:
    tank: dict                # source -> density at f0 of a differential current into outp, out of outn
    admittance: dict          # source -> admittance across the tank at f0 (S)
    tail: dict                # tail_n, tail_p -> density at 2f0 into the tail node
    devices: dict             # pair device -> Spectrum of its drain current
    supply: dict              # mirror, bias -> Spectrum of the current into the tail node
    side: str | None          # kind of the tail node the supply feeds
    supply_current: float     # A, DC current of the supply network into the tail node
    temperature: float        # K


def element_nodes(words, cells):
    if words[0][0].lower() in "clr":
        return words[1:3]
    return instance_nodes(words, cells)[0]


def noise_vectors(oscillator):
    """Every deck vector that a noise deck holds at a bias value, and the VCO's supply current."""
    vectors = {"tankp", "tankn"}
    nets = list(oscillator.cells["vco_core"][0])
    nets += [net for words in oscillator.cells["vco_core"][1] for net in element_nodes(words, oscillator.cells)]
    for net in nets:
        vectors.add(oscillator.core_vector(net))
    for words in oscillator.cells["vco"][1]:
        for net in instance_nodes(words, oscillator.cells)[0]:
            vectors.add(oscillator.vco_vector(net))
    for element in oscillator.deck_elements():
        vectors.update(element.vectors)
    vectors = sorted(vector for vector in vectors if vector not in ("0", "vdd") and not CONTROLS.match(vector))
    return vectors + [f"i({SUPPLY_METER})"]


def noise_decks(oscillator, swing, bias, prefix):
    """(name, deck) of the noise runs of one mode."""
    jobs = [(f"{prefix}_networks", oscillator.networks_deck(swing, bias)), (f"{prefix}_pair", oscillator.pair_deck(swing, bias))]
    supply = oscillator.supply_deck(swing, bias)
    if supply is not None:
        jobs.append((f"{prefix}_supply", supply))
    return jobs


def densities_of(oscillator, results, swing, prefix):
    """Noise densities of a mode's noise runs ({name: (folder, log)}), and the tail capacitances set in
    swing from the tail networks' impedances. The passive networks carry no noise of their own in .noise
    where the kit models a resistance behaviourally (the varactor's), so theirs is 4 k T Re(Y)."""
    temperature = read_temperature(oscillator.header)
    folder, log = results[f"{prefix}_networks"]
    groups = oscillator.tank_networks()
    loads = oscillator.load_groups()
    impedances = read_impedances(log, list(groups) + ["tail_n", "tail_p"])
    admittance = {group: 1 / impedances[group] for group in groups}
    load_noise = read_noise(log, loads, {})
    tank = {group: load_noise[group][0] ** 2 if group in loads else nyquist(admittance[group], temperature)
            for group in groups}
    omega = 4 * math.pi * swing.f0
    tail = {}
    for kind in ("n", "p"):
        name = f"tail_{kind}"
        tail[name] = nyquist(1 / impedances[name], temperature)
        coil = oscillator.coil_inductance(oscillator.tail_coil(oscillator.tail_node(kind)))
        setattr(swing, f"c2{kind}", network_capacitance(impedances[name], omega, coil))

    folder, log = results[f"{prefix}_pair"]
    names = [name for name, *_ in oscillator.pair()]
    high = read_noise(log, names, {name: BIAS_POINTS for name in names})
    devices = {}
    for name in names:
        sums = [part_sums(read_parts(folder / f"{name}_{point:02d}.data", OFFSETS)) for point in range(BIAS_POINTS)]
        devices[name] = Spectrum(high=high[name] ** 2, low=np.array([white for white, _ in sums]),
                                 flicker=np.array([flicker for _, flicker in sums]))

    supply, current = {}, 0.0
    side = oscillator.supply_side()
    if side is not None:
        folder, log = results[f"{prefix}_supply"]
        current = read_op(log, "supply")
        for group in ("mirror", "bias"):
            low = [part_sums(read_parts(folder / f"supply_{point:02d}_low.data", OFFSETS), group) for point in range(BIAS_POINTS)]
            top = [part_sums(read_parts(folder / f"supply_{point:02d}_high.data", [2 * swing.f0]), group)
                   for point in range(BIAS_POINTS)]
            supply[group] = Spectrum(high=np.array([white[0] for white, _ in top]), low=np.array([white for white, _ in low]),
                                     flicker=np.array([flicker for _, flicker in low]))
    return Densities(tank=tank, admittance=admittance, tail=tail, devices=devices, supply=supply,
                     side=side[0] if side else None, supply_current=current, temperature=temperature)


def phase_noise(oscillator, swing, bias, densities, complete=True):
    """Phase noise at OFFSETS by source. complete picks the tail and device terms from (6) and (13) over
    (14), (16), (17). Every source but flicker is white. Flicker holds the 1/f noise of the pair and the
    tail source, through the ISF's dc term."""
    phases = bias["phases"]
    tails = {"n": tail_n_full if complete else tail_n, "p": tail_p_full if complete else tail_p}
    gamma = tank(swing, phases)
    by_source = {name: noise_to_phase_noise(gamma, density, swing.q_max, OFFSETS) for name, density in densities.tank.items()}
    for kind in ("n", "p"):
        by_source[f"tail_{kind}"] = noise_to_phase_noise(tails[kind](swing, phases), densities.tail[f"tail_{kind}"],
                                                         swing.q_max, OFFSETS)
    for kind, label in (("n", "nmos"), ("p", "pmos")):
        parts = []
        for name, device_kind, side, _, _ in oscillator.pair():
            if device_kind == kind:
                spectrum = densities.devices[name]
                parts.append(noise_to_phase_noise(device(kind, side, complete)(swing, phases), spectrum.high,
                                                  swing.q_max, OFFSETS, spectrum.low))
        by_source[label] = power_sum_db(parts)
    for group, spectrum in densities.supply.items():
        by_source[group] = noise_to_phase_noise(tails[densities.side](swing, phases), spectrum.high, swing.q_max,
                                                OFFSETS, spectrum.low)
    flicker = flicker_parts(oscillator, swing, bias, densities, complete)
    by_source["flicker"] = power_sum_db(list(flicker.values()))
    return power_sum_db(list(by_source.values())), by_source


def flicker_parts(oscillator, swing, bias, densities, complete=True):
    """1/f noise through the ISF's dc term, by source: nmos, pmos (each pair), mirror and bias."""
    phases = bias["phases"]
    tails = {"n": tail_n_full if complete else tail_n, "p": tail_p_full if complete else tail_p}
    parts = {}
    for kind, label in (("n", "nmos"), ("p", "pmos")):
        # Both devices of a pair go through one dc term each; their 1/f noises are independent.
        levels = [flicker_to_phase_noise(device(kind, side, complete)(swing, phases), densities.devices[name].flicker,
                                         swing.q_max, OFFSETS)
                  for name, device_kind, side, _, _ in oscillator.pair() if device_kind == kind]
        parts[label] = power_sum_db(levels)
    for group, spectrum in densities.supply.items():
        parts[group] = flicker_to_phase_noise(tails[densities.side](swing, phases), spectrum.flicker, swing.q_max, OFFSETS)
    return parts


def flicker_corner(spectra):
    """1/f corner (Hz) of the summed noise of the given spectra, averaged over the cycle."""
    white = np.mean([np.mean(spectrum.low, axis=0) for spectrum in spectra], axis=0)
    flicker = np.mean([np.mean(spectrum.flicker, axis=0) for spectrum in spectra], axis=0)
    return crossover(OFFSETS, 10 * np.log10(flicker), 10 * np.log10(white))


def tank_quality(swing, densities):
    """Quality factor of the tank at f0 with every network and load across it, from their conductance."""
    conductance = sum(admittance.real for admittance in densities.admittance.values())
    if not conductance > 0:
        raise IsfError(f"the tank's networks read {conductance:.4g} S")
    return 2 * math.pi * swing.f0 * swing.c1 / conductance


def oscillate(runner, oscillator, name, stop, cycles=BIAS_CYCLES):
    step = 1 / (STEPS_PER_CYCLE * F_NOMINAL)
    vectors = noise_vectors(oscillator)
    [(folder, log)] = runner.many([(name, oscillator.transient(stop, step, vectors))], workers=1)
    waves = measure.read_columns(folder / "waves.data", vectors)
    swing, edges = measure_swing(oscillator, waves, cycles)
    return swing, edges, waves, vectors


def noise_of(runner, oscillator, swing, edges, waves, vectors, prefix="noise"):
    bias = bias_points(waves, edges, vectors)
    jobs = noise_decks(oscillator, swing, bias, prefix)
    results = dict(zip([name for name, _ in jobs], runner.many(jobs)))
    return bias, densities_of(oscillator, results, swing, prefix)


def vco_phase_noise(workdir, header, netlist, vdd, mode, cur, tail, band):
    """VCO phase noise at its running frequency from the analytic ISF and .noise at the cycle's bias points,
    without kicks. Returns (offsets in Hz, L in dBc/Hz, {source: L}, CPU seconds). An estimate."""
    runner = Runner(Path(workdir) / f"noise_{mode}")
    oscillator = Oscillator(header, netlist, vdd, mode, cur, tail, band)
    swing, edges, waves, vectors = oscillate(runner, oscillator, "transient", PHASE_NOISE_RUN)
    bias, densities = noise_of(runner, oscillator, swing, edges, waves, vectors)
    total, by_source = phase_noise(oscillator, swing, bias, densities)
    return OFFSETS.copy(), total, by_source, runner.cpu
