"""Sampled loop model of the PLL: one update per reference cycle, fitted to a corner's block measurements."""

import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np


class ModelError(Exception):
    pass


MODES = ("tail", "fallback")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
JITTER_BAND = (10e3, 50e6)
REFERENCE_AT_10K = -135.0       # dBc/Hz, assumed 100 MHz crystal oscillator
REFERENCE_FLOOR = -150.0        # dBc/Hz
NOISE_POINTS = 400
WINDOW_TOLERANCE = 1e-9         # V
MAX_SEGMENTS = 1000             # in one reference cycle
NEAR_MARGIN = 100e-12           # lock-window sampler delay beyond the PFD reset
BANDS = 32
LEVELS = 128


# CORNER

@dataclass
class Corner:
    name: str
    vdd: float                 # V
    vmid: float                # V
    icp_up: float              # A
    icp_dn: float              # A
    r: float                   # ohm
    c1: float                  # F
    c2: float                  # F, on vctrl besides the varactor branch
    kvco: float                # Hz/V at the lock point
    t_reset: float             # s, PFD reset pulse
    div_delay: float           # s, VCO edge to fb_clk edge
    f_ref: float = 100e6
    n: int = 32
    bands_tail: list = field(default_factory=list)       # Hz at vmid, by band code
    bands_fallback: list = field(default_factory=list)   # Hz at vmid, by band code
    vctrl_min: float = 0.35
    vctrl_max: float = None    # vdd - 0.35 when not given
    amp_fallback: list = field(default_factory=list)     # V diff, by cur code
    amp_tail: list = field(default_factory=list)         # V diff, [cur][tail code]
    cmp_levels: list = field(default_factory=list)       # V diff, by amp_level code
    stress_level_code: int = LEVELS - 1
    c_var_fast: float = 0.0    # F, vctrl load that the tuning follows at once
    c_var_branch: float = 0.0  # F, vctrl load through the varactor gates' bias, 0 when absent
    r_var_branch: float = 0.0  # ohm, in series with c_var_branch
    i_hold_leak: float = 0.0   # A into vctrl while the pump is off and vctrl floats
    cur_step_hz: float = 0.0   # Hz, settled VCO frequency change of a one-code cur step down in lock
    cur_step_kick_s: float = 0.0  # s, the step's edge deviation beyond that frequency's ramp once settled, late positive

    def __post_init__(self):
        if self.vctrl_max is None:
            self.vctrl_max = self.vdd - 0.35
        self.check()

    def check(self):
        for name in ("vdd", "icp_up", "icp_dn", "r", "c1", "c2", "kvco", "f_ref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"corner {self.name}: {name} must be a positive number, not {value!r}")
        for name in ("vmid", "t_reset", "div_delay", "vctrl_min", "vctrl_max"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"corner {self.name}: {name} must be a number of at least 0, not {value!r}")
        for name in ("c_var_fast", "c_var_branch", "r_var_branch"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"corner {self.name}: {name} must be a number of at least 0, not {value!r}")
        for name in ("i_hold_leak", "cur_step_hz", "cur_step_kick_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"corner {self.name}: {name} must be a finite number, not {value!r}")
        if self.c_var_branch > 0 and (self.c_var_fast <= 0 or self.r_var_branch <= 0):
            raise ModelError(f"corner {self.name}: a varactor branch needs c_var_fast and r_var_branch above 0")
        if not self.vctrl_min < self.vmid < self.vctrl_max:
            raise ModelError(f"corner {self.name}: vmid {self.vmid} V lies outside the pump window")
        for name in ("bands_tail", "bands_fallback"):
            table = getattr(self, name)
            if len(table) != BANDS or not all(isinstance(f, (int, float)) and f > 0 for f in table):
                raise ModelError(f"corner {self.name}: {name} needs {BANDS} positive frequencies, has {len(table)}")
        if self.amp_fallback and len(self.amp_fallback) != 8:
            raise ModelError(f"corner {self.name}: amp_fallback needs 8 values, has {len(self.amp_fallback)}")
        if self.amp_tail and (len(self.amp_tail) != 8 or any(len(row) != 8 for row in self.amp_tail)):
            raise ModelError(f"corner {self.name}: amp_tail needs 8 rows of 8 values")
        if self.cmp_levels and len(self.cmp_levels) != LEVELS:
            raise ModelError(f"corner {self.name}: cmp_levels needs {LEVELS} values, has {len(self.cmp_levels)}")

    @property
    def icp(self):
        return (self.icp_up + self.icp_dn) / 2

    def bands(self, mode):
        if mode not in MODES:
            raise ModelError(f"mode must be tail or fallback, not {mode!r}")
        return self.bands_tail if mode == "tail" else self.bands_fallback

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: unreadable corner ({error})") from None
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ModelError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(f"{path}: {error}") from None

    @classmethod
    def typical(cls):
        """Plan values, for use until a corner has been measured."""
        bands = [3.2e9 - 27e6 * (code - 14) for code in range(BANDS)]
        fallback = [0.95 + 0.05 * cur for cur in range(8)]
        gain = [0.97, 0.99, 1.01, 1.025, 1.03, 1.025, 1.01, 0.99]
        tail = [[level * g for g in gain] for level in fallback]
        # 16 coarse levels from 60 to 120% of 1.35 V, 8 fine steps of 0.25% inside each.
        levels = [1.35 * (0.60 + 0.04 * (code >> 3)) * (1 + 0.0025 * (code & 7)) for code in range(LEVELS)]
        return cls(name="typical", vdd=1.8, vmid=0.9, icp_up=120e-6, icp_dn=120e-6, r=44e3, c1=20e-12, c2=0.5e-12,
                   kvco=55e6, t_reset=150e-12, div_delay=300e-12, bands_tail=bands, bands_fallback=list(bands),
                   amp_fallback=fallback, amp_tail=tail, cmp_levels=levels, stress_level_code=LEVELS - 1)


# LOOP FILTER

def phi(rate, time):
    """(exp(rate t) - 1) / rate and (exp(rate t) - 1 - rate t) / rate^2, with their limits at rate 0."""
    x = rate * time
    if abs(x) < 1e-6:
        return time * (1 + x / 2), time * time / 2 * (1 + x / 3)
    return math.expm1(x) / rate, (math.expm1(x) - x) / (rate * rate)


def product(matrix, vector):
    return [sum(row[k] * vector[k] for k in range(len(vector))) for row in matrix]


def varactor(corner):
    """The varactor branch as a circuit: Cv from vctrl to the gate, Cm and Rv from the gate to ground. Its load
    on vctrl is c_var_fast in parallel with c_var_branch through r_var_branch. Without the branch, c_var_fast is
    plain capacitance and the gate is a decoupled state that stays at zero. Returns (plain, cv, cm, rv)."""
    fast, branch, series = corner.c_var_fast, corner.c_var_branch, corner.r_var_branch
    if branch <= 0:
        return fast, 0.0, 1.0, 1.0
    cv = fast + branch
    cm = fast * cv / branch
    return 0.0, cv, cm, series * branch / (cv + cm)


def shunt(corner, s):
    """Admittance to ground at vctrl of everything but the zero's branch, and the tuning voltage per volt of vctrl."""
    plain, cv, cm, rv = varactor(corner)
    tuning = (1 + s * rv * cm) / (1 + s * rv * (cv + cm))
    return s * (corner.c2 + plain) + s * cv * tuning, tuning


class Filter:
    """Everything on vctrl as a linear network driven by the pump current: C2 to ground, R in series with C1,
    and, when the corner gives the varactor branch, the varactor Cv from vctrl to its gate, with Cm and Rv from
    the gate to ground. The VCO tunes with vctrl less the gate's deviation from its bias.
    States are x = (vctrl, C1's voltage, gate deviation), with C dx/dt = -G x + b i, solved exactly over a
    constant current from the eigenvectors of -C^-1 G."""

    def __init__(self, corner, vctrl):
        self.r, self.c1 = corner.r, corner.c1
        plain, cv, cm, rv = varactor(corner)
        self.gate_tau = rv * (cv + cm)
        self.gate_share = cv / (cv + cm)
        capacitance = np.array([[corner.c2 + plain + cv, 0, -cv], [0, corner.c1, 0], [-cv, 0, cv + cm]])
        conductance = np.array([[1 / self.r, -1 / self.r, 0], [-1 / self.r, 1 / self.r, 0], [0, 0, 1 / rv]])
        inverse = np.linalg.inv(capacitance)
        rates, vectors = np.linalg.eig(-inverse @ conductance)
        if np.any(np.abs(rates.imag) > 1e-9 * np.max(np.abs(rates))) or np.any(rates.real > 1e-6 * np.max(np.abs(rates))):
            raise ModelError("the vctrl network has rising or complex modes")
        # Plain floats in modal coordinates: numpy's call overhead dominates on three states.
        self.rates = [float(rate) for rate in rates.real]
        self.vectors = vectors.real.tolist()
        self.unvectors = np.linalg.inv(vectors.real).tolist()
        self.drive = product(self.unvectors, (inverse @ np.array([1.0, 0.0, 0.0])).tolist())
        self.output = [self.vectors[0][k] - self.vectors[2][k] for k in range(3)]
        self.state = [vctrl, vctrl, 0.0]

    @property
    def state(self):
        return product(self.vectors, self.modes)

    @state.setter
    def state(self, values):
        self.modes = product(self.unvectors, list(values))

    @property
    def vctrl(self):
        return self.state[0]

    @property
    def vzero(self):
        return self.state[1]

    @property
    def tuning(self):
        return sum(out * mode for out, mode in zip(self.output, self.modes))

    def set(self, vctrl, vzero=None):
        """vctrl moved by a stiff source; the step reaches the gate through the varactor."""
        state = self.state
        step = vctrl - state[0]
        self.state = [vctrl, state[1] if vzero is None else vzero, state[2] + self.gate_share * step]

    def moved(self, current, time):
        return [math.exp(rate * time) * mode + phi(rate, time)[0] * drive * current
                for rate, mode, drive in zip(self.rates, self.modes, self.drive)]

    def after(self, current, time):
        return product(self.vectors, self.moved(current, time))

    def tuning_after(self, current, time):
        return sum(out * mode for out, mode in zip(self.output, self.moved(current, time)))

    def tuning_integral(self, current, time):
        """Integral of vctrl less the gate over the next `time` seconds at a constant current."""
        total = 0.0
        for rate, mode, drive, out in zip(self.rates, self.modes, self.drive, self.output):
            first, second = phi(rate, time)
            total += out * (first * mode + second * drive * current)
        return total

    def advance(self, current, time):
        self.modes = self.moved(current, time)

    def held(self, vmid, time):
        """State and tuning integral after `time` with vctrl tied to vmid: C1 settles through R and the gate
        through Rv."""
        v1, gate = self.state[1] - vmid, self.state[2]
        decay_gate = math.exp(-time / self.gate_tau)
        state = [vmid, vmid + v1 * math.exp(-time / (self.r * self.c1)), gate * decay_gate]
        return state, vmid * time - gate * self.gate_tau * (1 - decay_gate)


# SAMPLED LOOP

class SampledLoop:
    """One cycle() runs from half a reference period before a reference edge to half a period after it, so that
    the feedback edge paired with that reference edge falls inside the same cycle when the loop is near lock.

    phase_s is the feedback edge's time minus the reference edge's (positive when feedback lags), and can be set
    between cycles to shift the feedback edge."""

    def __init__(self, corner, band, mode, vctrl, phase_s=0.0):
        corner.check()
        self.corner = corner
        self.band = band
        self.mode = mode
        self.filter = Filter(corner, vctrl)
        self.up = self.dn = False
        self.reset_at = None
        self.up_sample = self.dn_sample = False
        self.armed = False                         # PFD released from reset
        self.ref_before = True                     # the last cycle had a reference pulse, so this one starts on its fall
        self.pending = []                          # (time, kind) carried into the next cycle
        self.time = 0.0                            # reference cycles run, in seconds
        self.cycles = 0.0
        self.phase_s = phase_s

    # VCO

    def frequency(self, tuning=None):
        corner = self.corner
        if not 0 <= self.band < BANDS:
            raise ModelError(f"band {self.band} outside 0..{BANDS - 1}")
        tuning = self.filter.tuning if tuning is None else tuning
        return corner.bands(self.mode)[self.band] + corner.kvco * (tuning - corner.vmid)

    @property
    def phase_s(self):
        """Feedback edge's time relative to the coming reference edge, from the VCO's count since the last one."""
        period = 1 / self.corner.f_ref
        return (self.corner.n - self.cycles) / self.frequency() - period / 2

    @phase_s.setter
    def phase_s(self, value):
        period = 1 / self.corner.f_ref
        self.cycles = self.corner.n - (value + period / 2) * self.frequency()

    def vco_cycles(self, current, time, level=None):
        """VCO cycles over the next `time` at a constant pump current, or with vctrl held at level."""
        corner = self.corner
        offset = corner.bands(self.mode)[self.band] - corner.kvco * corner.vmid
        if level is not None:
            integral = self.filter.held(level, time)[1]
        else:
            integral = self.filter.tuning_integral(current, time)
        return offset * time + corner.kvco * integral

    def held_level(self, current, hold, pumping=True):
        """The level vctrl is held at over the next segment: vmid under the hold switch, the window's edge when the
        pump pushes vctrl against it, else None. Leakage with the pump off holds nothing, since the current
        through R from C1 pulls vctrl off the edge."""
        corner = self.corner
        if hold:
            return corner.vmid
        if not pumping:
            return None
        vctrl = self.filter.vctrl
        if current > 0 and vctrl >= corner.vctrl_max - WINDOW_TOLERANCE:
            return corner.vctrl_max
        if current < 0 and vctrl <= corner.vctrl_min + WINDOW_TOLERANCE:
            return corner.vctrl_min
        return None

    def time_to_edge(self, current, limit, level=None):
        """Time until the VCO completes the divider's count, or None past limit."""
        needed = self.corner.n - self.cycles
        if self.vco_cycles(current, limit, level) < needed:
            return None
        low, high = 0.0, limit
        guess = min(limit, max(0.0, needed / self.frequency()))
        for _ in range(60):
            error = self.vco_cycles(current, guess, level) - needed
            if abs(error) < 1e-9:
                return guess
            if error > 0:
                high = guess
            else:
                low = guess
            if level is None:
                tuning = self.filter.tuning_after(current, guess)
            else:
                state = self.filter.held(level, guess)[0]
                tuning = state[0] - state[2]
            step = guess - error / self.frequency(tuning)
            guess = step if low < step < high else (low + high) / 2
        return guess

    # PUMP AND FILTER

    def current(self, cp_en):
        if not cp_en:
            return self.corner.i_hold_leak
        return self.corner.icp_up * self.up - self.corner.icp_dn * self.dn

    def advance(self, current, time, level=None):
        """Advance the VCO's count and the filter at a constant pump current, or with vctrl held at level."""
        self.cycles += self.vco_cycles(current, time, level)
        if level is None:
            self.filter.advance(current, time)
        else:
            self.filter.state = self.filter.held(level, time)[0]

    def time_to_window(self, current, limit):
        """Time until the pump drives vctrl to the edge of its window, or None within limit. From there the pump
        loses its current, so vctrl stops at the edge while C1 goes on charging through R, as under the hold
        switch."""
        edge = self.window_edge(current)
        outside = (lambda v: v >= edge) if current > 0 else (lambda v: v <= edge)
        if not outside(self.filter.after(current, limit)[0]):
            return None
        low, high = 0.0, limit
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (low, middle) if outside(self.filter.after(current, middle)[0]) else (middle, high)
        return low

    def window_edge(self, current):
        """The window edge that a current pushes vctrl toward, or None without current."""
        if current > 0:
            return self.corner.vctrl_max
        if current < 0:
            return self.corner.vctrl_min
        return None

    # PFD

    def pfd(self, kind, when, events):
        corner = self.corner
        window = corner.t_reset + NEAR_MARGIN
        if not self.armed and kind in ("ref", "fb"):
            return
        if kind == "ref":
            self.up = True
            events.append((when + window, "sample_up"))
        elif kind == "fb":
            self.dn = True
            events.append((when + window, "sample_dn"))
        elif kind == "reset":
            self.up = self.dn = False
            self.reset_at = None
        elif kind == "sample_up":
            self.up_sample = self.up
        elif kind == "sample_dn":
            self.dn_sample = self.dn
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = when + corner.t_reset
            events.append((self.reset_at, "reset"))

    def cycle(self, cp_en, hold, ref_present=True):
        corner = self.corner
        period = 1 / corner.f_ref
        # The hold switch ties vctrl to vmid at once; C1 follows through R.
        if hold:
            self.filter.set(corner.vmid)

        # The PFD is held in reset while cp_en is low and released on the first reference falling edge after
        # it rises, which is this cycle's start when the last cycle had a reference pulse.
        if not cp_en:
            self.armed = False
            self.up = self.dn = self.up_sample = self.dn_sample = False
            self.reset_at = None
            self.pending = []
        elif not self.armed and self.ref_before:
            self.armed = True
        self.ref_before = ref_present

        events = [(t, kind) for t, kind in self.pending]
        if ref_present:
            events.append((period / 2, "ref"))
        self.pending = []
        now, fb_times, counted = 0.0, [], 0.0
        for _ in range(MAX_SEGMENTS):
            events.sort()
            upcoming = [event for event in events if event[0] < period]
            stop = upcoming[0][0] if upcoming else period
            current = 0.0 if hold else self.current(cp_en)
            level = self.held_level(current, hold, cp_en)
            # A segment that will reach the window's edge is cut there, so the count below stays exact.
            if level is None and cp_en and self.window_edge(current) is not None:
                reach = self.time_to_window(current, stop - now)
                if reach is not None:
                    stop, upcoming = now + reach, [(now + reach, "window")] + upcoming
            edge = self.time_to_edge(current, stop - now, level)
            if edge is not None:
                counted += self.vco_cycles(current, edge, level)
                self.advance(current, edge, level)
                now += edge
                self.cycles = 0.0
                fb_times.append(now)
                self.pfd("fb", now, events)
                continue
            counted += self.vco_cycles(current, stop - now, level)
            self.advance(current, stop - now, level)
            now = stop
            if not upcoming:
                break
            if upcoming[0][1] == "window":
                state = self.filter.state
                self.filter.state = [self.window_edge(current)] + state[1:]
                continue
            events.remove(upcoming[0])
            self.pfd(upcoming[0][1], now, events)
        else:
            raise ModelError(f"a reference cycle did not finish in {MAX_SEGMENTS} segments")
        self.pending = [(t - period, kind) for t, kind in events]
        self.time += period

        edges = [t - period / 2 for t in fb_times]
        error = min(edges, key=abs) if edges else self.phase_s
        return {"phase_s": error, "vctrl": self.filter.vctrl, "f_vco": counted / period,
                "fb_edges": len(fb_times), "near": bool(ref_present and not self.up_sample and not self.dn_sample)}


# LOCK POINT AND STEP RESPONSE

def lock_point(corner, mode="tail"):
    """Band nearest the target at vmid, and the vctrl that puts the VCO on it."""
    target = corner.n * corner.f_ref
    table = corner.bands(mode)
    band = min(range(BANDS), key=lambda code: abs(table[code] - target))
    vctrl = corner.vmid + (target - table[band]) / corner.kvco
    if not corner.vctrl_min <= vctrl <= corner.vctrl_max:
        raise ModelError(f"corner {corner.name}: no band reaches {target / 1e9:.3f} GHz inside the pump window")
    return band, vctrl


def phase_step_response(corner, step_s, cycles, mode="tail", settle=400):
    """Feedback-minus-reference error at each reference edge after the feedback edge is moved by step_s, less
    the loop's own static error before the step. The first value is step_s."""
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    band, vctrl = lock_point(corner, mode)
    loop = SampledLoop(corner, band, mode, vctrl)
    for _ in range(settle):
        static = loop.cycle(True, False)["phase_s"]
    loop.phase_s = loop.phase_s + step_s
    errors = [loop.cycle(True, False)["phase_s"] for _ in range(cycles)]
    return np.array(errors) - static


# CLOSED LOOP

def open_loop(corner, freq):
    """Continuous-time loop gain, with the pump's sampling as a delay of half a reference period plus the
    divider's delay."""
    s = 2j * math.pi * np.asarray(freq, float)
    admittance, tuning = shunt(corner, s)
    impedance = 1 / (admittance + s * corner.c1 / (1 + s * corner.r * corner.c1))
    delay = np.exp(-s * (0.5 / corner.f_ref + corner.div_delay))
    return corner.icp / (2 * math.pi) * impedance * tuning * 2 * math.pi * corner.kvco / s / corner.n * delay


def closed_loop(corner, points=4000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed-loop transfer from reference to output phase."""
    freq = np.logspace(3, math.log10(corner.f_ref / 2), points)
    gain = open_loop(corner, freq)
    magnitude = 20 * np.log10(np.abs(gain / (1 + gain)))
    below = np.nonzero(magnitude < -3)[0]
    if not len(below):
        raise ModelError(f"corner {corner.name}: the closed loop does not fall 3 dB below {freq[-1] / 1e6:.0f} MHz")
    index = below[0]
    if index == 0:
        raise ModelError(f"corner {corner.name}: the closed loop is already 3 dB down at {freq[0]:.0f} Hz")
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    y0, y1 = magnitude[index - 1], magnitude[index]
    bandwidth = 10 ** (x0 + (-3 - y0) * (x1 - x0) / (y1 - y0))
    return bandwidth, max(0.0, float(np.max(magnitude)))


def lock_window(corner, points):
    """Bandwidth and peaking at each lock point of the window. points lists the Corner fields that change there
    (kvco, and the vctrl load as measured at that point). Returns [(bandwidth_hz, peaking_db)] in that order."""
    if not points:
        raise ModelError("the lock window has no points")
    results = []
    for changes in points:
        unknown = set(changes) - {item.name for item in fields(Corner)}
        if unknown:
            raise ModelError(f"a lock window point changes unknown fields {sorted(unknown)}")
        results.append(closed_loop(replace(corner, **changes)))
    return results


def window_extremes(results):
    """Least and greatest bandwidth and greatest peaking over the window's (bandwidth, peaking) pairs."""
    if not results:
        raise ModelError("the lock window has no results")
    bandwidths = [bandwidth for bandwidth, _ in results]
    return min(bandwidths), max(bandwidths), max(peaking for _, peaking in results)


def crossover(corner):
    """Unity-gain frequency of the loop gain without the third pole and delay (the plan's fc)."""
    return corner.icp * corner.r * corner.kvco / (2 * math.pi * corner.n)


def c2_at(corner, freq):
    """Capacitance at vctrl besides the zero's branch, seen at freq."""
    admittance, _ = shunt(corner, 2j * math.pi * freq)
    return float(admittance.imag / (2 * math.pi * freq))


def third_pole_ratio(corner):
    """Third pole over fc, with C2 taken as the capacitance at vctrl at fc."""
    c2 = c2_at(corner, crossover(corner))
    pole = (corner.c1 + c2) / (2 * math.pi * corner.r * corner.c1 * c2)
    return pole / crossover(corner)


# NOISE

def reference_profile(offsets):
    """L(f) of the assumed crystal oscillator: -20 dB a decade through -135 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor."""
    offsets = np.asarray(offsets, float)
    return 10 * np.log10(10 ** (REFERENCE_AT_10K / 10) * (1e4 / offsets) ** 2 + 10 ** (REFERENCE_FLOOR / 10))


def transfers(corner, offsets):
    """Loop gain G, and the closed loop's low-pass G/(1+G) and high-pass 1/(1+G) at the offsets."""
    gain = open_loop(corner, offsets)
    return gain, gain / (1 + gain), 1 / (1 + gain)


def resistor_noise(corner, offsets, temperature):
    """Phase noise at the VCO (rad^2/Hz) from the thermal noise of R. R's noise voltage reaches vctrl through the
    divider of C2 (and the varactor branch) against R and C1, and the tuning voltage reaches the VCO's phase
    through 2 pi KVCO / s inside the loop."""
    s = 2j * math.pi * np.asarray(offsets, float)
    density = 4 * BOLTZMANN * (temperature + KELVIN) * corner.r
    admittance, tuning = shunt(corner, s)
    to_vctrl = 1 / admittance / (1 / admittance + corner.r + 1 / (s * corner.c1)) * tuning
    _, _, high_pass = transfers(corner, offsets)
    return density * np.abs(to_vctrl * 2 * math.pi * corner.kvco / s * high_pass) ** 2


def pump_noise(corner, offsets, density):
    """Phase noise at the VCO (rad^2/Hz) from the pump's output current noise (A^2/Hz, both sources on), which
    reaches the loop only while both pump switches are on during the PFD's reset pulse."""
    duty = corner.t_reset * corner.f_ref
    _, low_pass, _ = transfers(corner, offsets)
    return np.asarray(density) * duty * (2 * math.pi / corner.icp) ** 2 * np.abs(corner.n * low_pass) ** 2


def rms_jitter(offsets, phase_noise, frequency, band=JITTER_BAND):
    """rms jitter (s) of a single-sided phase noise density in rad^2/Hz, integrated over band."""
    offsets, phase_noise = np.asarray(offsets, float), np.asarray(phase_noise, float)
    if offsets[0] > band[0] or offsets[-1] < band[1]:
        raise ModelError(f"the noise runs from {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, short of {band[0]:.3g} to {band[1]:.3g} Hz")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ModelError("the phase noise holds nan, inf or a negative density")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), NOISE_POINTS)
    # Interpolate in log-log, where the densities are straight lines.
    density = 10 ** np.interp(np.log10(grid), np.log10(offsets), np.log10(np.maximum(phase_noise, 1e-300)))
    return math.sqrt(np.trapezoid(density, grid)) / (2 * math.pi * frequency)


def jitter(corner, offsets, l_dbc_hz, temperature, pump_density):
    """Jitter at the VCO, and so at ck0, from each source shaped by the loop. Returns {source: seconds}."""
    offsets = np.asarray(offsets, float)
    if len(offsets) != len(l_dbc_hz) or len(offsets) < 4:
        raise ModelError(f"{len(offsets)} offsets against {len(l_dbc_hz)} phase noise values")
    _, low_pass, high_pass = transfers(corner, offsets)
    f_vco = corner.n * corner.f_ref
    # L(f) in dBc/Hz is half the phase's single-sided density.
    sources = {
        "vco": 2 * 10 ** (np.asarray(l_dbc_hz) / 10) * np.abs(high_pass) ** 2,
        "reference": 2 * 10 ** (reference_profile(offsets) / 10) * np.abs(corner.n * low_pass) ** 2,
        "resistor": resistor_noise(corner, offsets, temperature),
        "pump": pump_noise(corner, offsets, np.interp(offsets, pump_density[0], pump_density[1])),
    }
    return {name: rms_jitter(offsets, density, f_vco) for name, density in sources.items()}
