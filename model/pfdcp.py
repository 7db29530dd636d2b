import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError
from model.presets import preset

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice"]
TESTBENCH = "benches/pfdcp_tb.sp"

F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = 3.2e9
BAND_STEP = 27e6              # first guess of the band step near 3.2 GHz
TUNE_SPAN = 0.1               # KVCO from vmid minus and plus this
WINDOW_MARGIN = 0.35          # pump window ends this far from each rail
SHORT_PULSE = 0.2e-9
LONG_EXTRA = 0.5e-9
KICK_CURRENT = 10e-6
TANK_KICK = 8e-3              # start-up pulse across the tank, about 0.3 V on its 1.3 pF
KICK_LENGTH = 2e-9
KICK_AT = 100e-9
KICK_STOP = 800e-9
MIN_KICK = 1e-4
HOLD_LIMIT = 10e-3
SEARCH_FROM = 2e-9            # the divider's first edges may be irregular
SEARCH_STOP = 12.3e-9
DITHER = (-10e-12, 10e-12)
SLOPE_RANGE = (50e-6, 300e-6)  # charge slope against offset, about Icp at every corner
PHASE_STEP = 20e-12
VCO_STEP = 6.25e-12           # 50 steps a VCO cycle
VCO_STOP = 16e-9
VCO_WINDOW = 5.5e-9
VCO_CYCLES = 16

# The kit's binning of multi-finger devices needs the hsa mode, which a plain run folder does not set.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(Exception):
    pass


def start_state(vdd):
    """Both flip-flops start cleared, so that the first edges pair as they do in lock."""
    return f".ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0 v(xpfd.up_state_bar)={vdd} v(xpfd.dn_state_bar)={vdd}"


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff (make sim BENCH=pfdcp)")
    return value


# MEASUREMENTS

def window_of(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is outside the waveform ({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, value)


def charge(time, current, start, stop):
    """Charge of the current over [start, stop]."""
    grid, values = window_of(time, current, start, stop)
    return float(np.trapezoid(values, grid))


def line_phasor(time, value, start, frequency):
    """Complex amplitude of the line at frequency over exactly one of its periods from start, its phase taken
    from start. A straight line through the period's ends is taken off first, so that a slow drift leaks no line."""
    period = 1 / frequency
    # On the waveform's own time points, so that a few picoseconds of net charge are not lost between samples.
    grid, values = window_of(time, value, start, start + period)
    values = values - (values[0] + (values[-1] - values[0]) * (grid - start) / period)
    return complex(2 * np.trapezoid(values * np.exp(-2j * np.pi * frequency * (grid - start)), grid) / period)


def line_amplitude(time, value, start, frequency):
    """Peak amplitude of the line at frequency over exactly one of its periods from start."""
    return abs(line_phasor(time, value, start, frequency))


def line_at(offsets, phasors, offset):
    """Peak amplitude of the line at one offset, from a straight line through each cycle's complex line against
    its offset. A cycle's net charge adds about 2|Q|/T to its line, so the line is read where that charge is zero."""
    offsets, phasors = np.asarray(offsets, float), np.asarray(phasors, complex)
    if len(offsets) < 2 or len(offsets) != len(phasors) or np.ptp(offsets) == 0:
        raise MeasureError(f"need two or more distinct offsets with a line each, got {len(offsets)} and {len(phasors)}")
    if not np.all(np.isfinite(phasors)):
        raise MeasureError("a line is nan or inf")
    real = np.polyval(np.polyfit(offsets, phasors.real, 1), offset)
    imaginary = np.polyval(np.polyfit(offsets, phasors.imag, 1), offset)
    return float(abs(complex(real, imaginary)))


def zero_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, from a straight line through the points."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if len(offsets) < 2 or len(offsets) != len(charges) or np.ptp(offsets) == 0:
        raise MeasureError(f"need two or more distinct offsets with a charge each, got {len(offsets)} and {len(charges)}")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a charge is nan or inf")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge does not rise with the fb delay (slope {slope:.3e} C/s), so there is no lock point")
    return float(-intercept / slope), float(slope)


def poles(time, value, order):
    """Complex exponents of a sum of damped exponentials fitted to uniformly sampled data (matrix pencil),
    with each one's share of the signal energy over the data and the rms residual of the fit."""
    value = np.asarray(value, float)
    count = len(value)
    rows = count // 3
    hankel = np.array([value[index:index + rows + 1] for index in range(count - rows)])
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    kept = max(1, min(order, int(np.sum(singular > singular[0] * 1e-6))))
    basis = right[:kept].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:]).astype(complex)
    exponents = np.log(roots) / (time[1] - time[0])
    terms = np.exp(np.outer(time - time[0], exponents))
    amplitudes = np.linalg.lstsq(terms, value, rcond=None)[0]
    parts = np.sum(np.abs(terms * amplitudes) ** 2, axis=0)
    residual = np.sqrt(np.mean(np.abs(terms @ amplitudes - value) ** 2))
    return exponents, parts / np.sum(parts), residual


def damping(time, value, start, stop, share=0.05):
    """Damping ratio and natural frequency of the least damped mode in the response after start, from the
    lowest-order fit that leaves under 1% of the peak. A response with no oscillating mode is at least
    critically damped and reads 1."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 10 or start < time[0] or stop > time[-1]:
        raise MeasureError("the kick response does not cover its window")
    grid = np.linspace(start, stop, 600)
    response = np.interp(grid, time, value)
    response = response - np.mean(response[-len(grid) // 10:])
    peak = np.max(np.abs(response))
    if not np.isfinite(peak) or peak < MIN_KICK:
        raise MeasureError(f"the kick left a response of {peak * 1e3:.3g} mV, too small to read")
    last = np.nonzero(np.abs(response) > 0.01 * peak)[0][-1]
    if last < 30:
        raise MeasureError("the kick response dies out within a few samples; the window is too long")
    for order in range(1, 7):
        exponents, shares, residual = poles(grid[:last + 1], response[:last + 1], order)
        if residual < 0.01 * peak:
            break
    else:
        raise MeasureError(f"no fit of up to six modes leaves under 1% of the kick ({residual / peak:.1%} left)")
    modes = [exponent for exponent, part in zip(exponents, shares) if part >= share]
    if any(exponent.real >= 0 for exponent in modes):
        raise MeasureError("the kick response grows")
    ringing = [exponent for exponent in modes if abs(exponent.imag) > 1e-3 * abs(exponent)]
    if ringing:
        worst = min(ringing, key=lambda exponent: -exponent.real / abs(exponent))
        return float(-worst.real / abs(worst)), float(abs(worst) / (2 * np.pi))
    slowest = min(modes, key=abs)
    return 1.0, float(abs(slowest) / (2 * np.pi))


def spur_dbc(kvco, line, f_ref=F_REF):
    """Reference spur of narrowband FM from the control line's peak amplitude."""
    if not (kvco > 0 and line > 0):
        raise MeasureError(f"KVCO {kvco:.4g} Hz/V and the line {line:.4g} V must both be positive")
    return 20 * math.log10(kvco * line / (2 * f_ref))


def mismatch_pct(up, down):
    up, down = float(up), float(down)
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents must be positive, got {up:.4g} and {down:.4g} A")
    return 200 * (up - down) / (up + down)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def read_results(log):
    """The '@@ name value' lines that the decks echo."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^@@ (\w+) (\S+)\s*$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable value in {line.strip()!r}") from None
    return found


# DECKS

def ports(cell):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not match:
        raise BenchError(f"spice/{cell}.spice holds no .subckt {cell}")
    return (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()


def instance(name, cell, nets):
    """Instance line with the nets taken by port name, so that added ports need no edit here."""
    missing = [port for port in ports(cell) if port not in nets]
    if missing:
        raise BenchError(f"no net for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports(cell)) + f" {cell}"


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.sample = bool(os.environ.get("SIGNOFF_SEED"))
        try:
            self.codes_at = preset(need("SIGNOFF_CORNER"))
        except KeyError as error:
            raise BenchError(str(error)) from None
        for path in [self.header, self.netlist] + [ROOT / name for name in ASSEMBLIES + [TESTBENCH]]:
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.cpu = 0.0
        self.spent = {}
        self.runs = 0
        self.reruns = 0

    def preamble(self, title, vco=False):
        lines = [f"* montail pfdcp {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if vco:
            lines += [f'.include "{ROOT / name}"' for name in ASSEMBLIES]
        lines += [f'.include "{ROOT / TESTBENCH}"']
        return lines

    def nets(self, band=16):
        nets = {name: name for name in ("vdd", "pd", "ib_vco", "ib_cp", "ib_cml", "ib_cmp", "vmid", "vctrl", "up", "upb",
                                          "dn", "dnb", "cp_en", "vctrl_hold", "near", "ref", "fb", "fallback")}
        nets |= {"vss": "0", "outp": "tankp", "outn": "tankn", "inp": "tankp", "inn": "tankn", "strobe": "0", "ok": "amp_ok"}
        nets |= {f"band{bit}": f"band{bit}" for bit in range(5)} | {f"tail{bit}": f"tail{bit}" for bit in range(3)}
        nets |= {f"cur{bit}": f"cur{bit}" for bit in range(3)} | {f"level{bit}": "0" for bit in range(7)}
        return nets

    def codes(self, band):
        codes = self.codes_at
        levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
        levels |= {f"tail{bit}": (codes.tail >> bit) & 1 for bit in range(3)}
        levels |= {f"cur{bit}": (codes.cur >> bit) & 1 for bit in range(3)} | {"fallback": int(codes.fallback)}
        lines = ["", "* OSCILLATOR CODES"]
        for name, level in levels.items():
            lines += [f"v{name} {name}_drive 0 {level * self.vdd}", f"r{name} {name}_drive {name} 1k"]
        return lines

    def simulate(self, name, lines, expect):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu += spent
        self.spent[name] = self.spent.get(name, 0.0) + spent
        self.runs += 1
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                            r"Unable to open|no such vector|could not find|failed!", line)]
        # With KLU a start now and then runs a varactor gate out of range of the kit model's cosh within one Newton
        # step, so such a deck is run once more with the default solver, as the block runs do.
        if any("out of range for cosh" in line for line in bad) and ".options klu" in lines:
            self.reruns += 1
            return self.simulate(name, [line for line in lines if line != ".options klu"], expect)
        if done.returncode or bad:
            raise BenchError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
        results = read_results(log)
        missing = [key for key in expect if key not in results]
        if missing:
            raise BenchError(f"{folder}: the deck printed no {', '.join(missing)}")
        return folder, results


# OSCILLATOR: BAND, KVCO AND THE LOAD ON VCTRL

def oscillator(bench, band, levels):
    """Frequency at each vctrl level, the oscillator loaded by the quadrature divider."""
    vdd = bench.vdd
    nets = bench.nets()
    lines = bench.preamble(f"oscillator band {band}", vco=True)
    lines += ["", "* SUPPLY AND BIAS", f"vsupply vdd 0 {vdd}", "vpd pd 0 0", instance("xbias", "bias", nets)]
    lines += bench.codes(band)
    # The converters' 50 fF coupling capacitors stand in for the converters on the divider's outputs.
    lines += ["", "* OSCILLATOR AND ITS LOADS", "vtune vctrl 0 {vdd/2}", instance("xvco", "vco", nets),
              instance("xquad", "quad_div", nets | {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn"})]
    lines += [f"xload_{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for name in ("ip", "in", "qp", "qn")]
    # The tank starts at its operating point from a current pulse (see kick_source in model/loop.py).
    lines += ["", "* KICK", f"ikick tankp tankn pulse(0 {TANK_KICK} 5.000e-11 20p 20p 4.000e-11)",
              f".ic v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
    lines += ["", ".option method=trap", ".options klu", ".control", "set num_threads=1"]
    start = VCO_STOP - VCO_WINDOW
    for index, level in enumerate(levels):
        lines += [f"alter vtune dc = {level:.5f}", f"tran {VCO_STEP:.4e} {VCO_STOP:.4e} 0 {VCO_STEP:.4e}", "let tank = v(tankp) - v(tankn)",
                  f"meas tran cycle_start when tank=0 rise=1 td={start:.4e}", f"meas tran cycle_stop when tank=0 rise={VCO_CYCLES + 1} td={start:.4e}",
                  f"let frequency_hz = {VCO_CYCLES}/(cycle_stop - cycle_start)", f'echo "@@ f_{index} $&frequency_hz"']
    lines += [".endc", ".end"]
    lines = [line.replace("{vdd/2}", f"{vdd / 2:.5f}") for line in lines]
    return bench.simulate(f"oscillator_b{band}", lines, [f"f_{index}" for index in range(len(levels))])[1]


def vctrl_load(bench, band):
    """Admittance at vctrl of the filter, the idle pump and the oscillator at its operating point, which does
    not oscillate in an AC run."""
    vdd = bench.vdd
    nets = bench.nets()
    lines = bench.preamble(f"vctrl load band {band}", vco=True)
    lines += ["", "* SUPPLY AND BIAS", f"vsupply vdd 0 {vdd}", "vpd pd 0 0", instance("xbias", "bias", nets)]
    lines += bench.codes(band)
    lines += ["", "* OSCILLATOR", "vtune vctrl 0 dc {vdd/2} ac 1", "vvco_sense vctrl vco_vctrl 0",
              instance("xvco", "vco", nets | {"vctrl": "vco_vctrl"}),
              instance("xquad", "quad_div", nets | {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn"})]
    lines += ["", "* IDLE PUMP AND FILTER", "xidle vdd 0 up upb dn dnb bench_idle_pfd", "ven cp_en 0 {vdd}", "vhold vctrl_hold 0 0",
              instance("xcp", "charge_pump", nets), instance("xlf", "loop_filter", nets)]
    lines += ["", ".control", "set num_threads=1"]
    for label, frequency in (("10m", "10meg"), ("100m", "100meg")):
        lines += [f"ac lin 1 {frequency} {frequency}", "let y_total = -i(vtune)", "let y_vco = i(vvco_sense)",
                  "let y_real = real(y_total)", "let c_total = imag(y_total)/(2*pi*frequency)", "let c_vco = imag(y_vco)/(2*pi*frequency)",
                  f'echo "@@ g_total_{label} $&y_real"', f'echo "@@ c_total_{label} $&c_total"', f'echo "@@ c_vco_{label} $&c_vco"']
    lines += [".endc", ".end"]
    lines = [line.replace("{vdd}", f"{vdd}").replace("{vdd/2}", f"{vdd / 2:.5f}") for line in lines]
    found = bench.simulate(f"vctrl_load_b{band}", lines, ["g_total_100m", "c_total_100m", "c_total_10m", "c_vco_10m"])[1]
    admittance = complex(found["g_total_100m"], 2 * np.pi * F_REF * found["c_total_100m"])
    return found["c_total_10m"], found["c_vco_10m"], abs(1 / admittance)


def tune(bench):
    """KVCO at the band nearest 3.2 GHz at vmid, from vmid minus and plus the tuning span, starting from the
    corner's preset band and mode."""
    vmid = bench.vdd / 2
    band, step, tried = bench.codes_at.band, BAND_STEP, {}
    for attempt in range(3):
        found = oscillator(bench, band, [vmid - TUNE_SPAN, vmid + TUNE_SPAN])
        low, high = found["f_0"], found["f_1"]
        tried[band] = (low + high) / 2
        if len(tried) > 1:
            codes = sorted(tried)
            step = max((tried[codes[0]] - tried[codes[-1]]) / (codes[-1] - codes[0]), 5e6)
        if abs(tried[band] - F_TARGET) <= step / 2:
            break
        # Higher codes add capacitance, so frequency falls with the code.
        guess = min(31, max(0, int(round(band + (tried[band] - F_TARGET) / step))))
        if guess in tried:
            break
        band = guess
    kvco = (high - low) / (2 * TUNE_SPAN)
    if kvco <= 0:
        raise BenchError(f"the oscillator does not tune up with vctrl at band {band}: {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    return band, tried[band], kvco


# PHASE DETECTOR AND PUMP WITH THE REAL FEEDBACK EDGE

def first_edge_stop(level, after):
    """Control lines that pause the transient at the first point of fb above level past the time after, so
    that a search ends at the edge it looks for. A stop on time would add a breakpoint and move the time steps,
    so the stop watches fb alone, and an earlier rise is waited out with resume, which keeps the steps as a
    whole run takes them."""
    return [f"stop when v(fb) > {level:.4f}"], [
        "let now = time[length(time) - 1]", f"while now < {after:.4e}", "  delete all", f"  stop when v(fb) < {level:.4f}",
        "  resume", "  delete all", f"  stop when v(fb) > {level:.4f}", "  resume", "  let now = time[length(time) - 1]", "end"]


def phase_deck(bench, ref_edges, stop, edge_after=None):
    """PFD fed by the TSPC divider through its own output stage and by a 50 Ohm reference. vctrl is held at vmid
    by the bench through a current sense, so each cycle's charge is the pump's alone. With edge_after, the run
    ends at fb's first rising edge after that time."""
    vdd = bench.vdd
    watch, resume = first_edge_stop(vdd / 2, edge_after) if edge_after is not None else ([], [])
    nets = bench.nets()
    points = ["0 0"]
    for edge in ref_edges:
        points += [f"{edge - 25e-12:.6e} 0", f"{edge + 25e-12:.6e} {vdd}", f"{edge + T_REF / 2 - 25e-12:.6e} {vdd}",
                   f"{edge + T_REF / 2 + 25e-12:.6e} 0"]
    lines = bench.preamble("phase")
    lines += ["", "* SUPPLY AND BIAS", f"vsupply vdd 0 {vdd}", "vpd pd 0 0", instance("xbias", "bias", nets),
              "rib_vco vdd ib_vco 10k", "rib_cml vdd ib_cml 10k", "rib_cmp vdd ib_cmp 10k"]
    lines += ["", "* FEEDBACK PATH", "xclock vdd 0 cml_p cml_n bench_cml_clock",
              instance("xconv", "cml2cmos", nets | {"inp": "cml_p", "inn": "cml_n", "out": "ck0"}),
              "xgate_load ck0 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58", instance("xdiv", "tspc_div16", nets | {"clk": "ck0", "out": "fb"}),
              "xfb_load fb 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16"]
    # A 10 GOhm shunt on every node lets the operating point converge at ff, where the divider's dynamic nodes
    # with the PFD attached otherwise send it into a transient search that takes minutes.
    options = ".option method=trap rshunt=1e10"
    lines += ["", "* REFERENCE", f"vref ref_drive 0 pwl({' '.join(points)})", "rref ref_drive ref 50"]
    lines += ["", "* PFD, PUMP AND FILTER", instance("xpfd", "pfd", nets), "xnear_load near 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24",
              "ven cp_en 0 {vdd}", "vhold vctrl_hold 0 0", instance("xcp", "charge_pump", nets | {"vctrl": "pump_out"}),
              "vsense pump_out vctrl 0", "vforce vctrl 0 {vdd/2}", instance("xlf", "loop_filter", nets), start_state(vdd)]
    saves = "v(ref) v(fb) v(xpfd.ref_clock) v(xpfd.fb_clock) v(up) v(dn) v(xpfd.up_pulse) v(xpfd.dn_pulse) v(xpfd.ref_sample) v(xpfd.fb_sample) i(vsense)"
    lines += ["", options, ".options klu", ".control", "set num_threads=1", *watch, f"tran {PHASE_STEP / 2:.4e} {stop:.6e} 0 {PHASE_STEP:.4e}", *resume,
              f"wrdata phase.data {saves}", 'echo "@@ done 1"', ".endc", ".end"]
    return lines


def phase_run(bench, name, ref_edges, stop, edge_after=None):
    folder, _ = bench.simulate(name, phase_deck(bench, ref_edges, stop, edge_after), ["done"])
    names = ["ref", "fb", "ref_clock", "fb_clock", "up", "dn", "up_pulse", "dn_pulse", "ref_sample", "fb_sample", "current"]
    waves = measure.read_columns(folder / "phase.data", names)
    half = bench.vdd / 2
    edges = {key: measure.crossings(*waves[key], half, "rise") for key in ("ref", "fb", "ref_clock", "fb_clock")}
    return waves, edges


def paired(edges, near, limit=1e-9):
    """The edge of edges nearest each time in near; raises if one is missing."""
    edges = np.asarray(edges, float)
    found = []
    for time in near:
        if not len(edges) or np.min(np.abs(edges - time)) > limit:
            raise MeasureError(f"no edge within {limit * 1e9:.1f} ns of {time * 1e9:.3f} ns")
        found.append(edges[np.argmin(np.abs(edges - time))])
    return np.array(found)


def static_phase(bench):
    """Offset of fb behind ref at the PFD pins at which the pump's charge per cycle is zero."""
    # The first run, with the reference held low, finds the divider's first edge. The divider starts alike in
    # every run of the same deck and the clock is exact, so each cycle of the next runs can get its own offset.
    # Without the PFD on fb_clk the divider settles into another phase, so the search keeps it.
    waves, edges = phase_run(bench, "phase_search", [], SEARCH_STOP, SEARCH_FROM)
    first = edges["fb"][edges["fb"] > SEARCH_FROM]
    # A rise that crosses the level just before SEARCH_FROM stops the run past it with no edge to use, so the
    # search is run again to its end.
    if not len(first) and waves["fb"][0][-1] < SEARCH_STOP - PHASE_STEP:
        _, edges = phase_run(bench, "phase_search_whole", [], SEARCH_STOP)
        first = edges["fb"][edges["fb"] > SEARCH_FROM]
    if not len(first):
        raise MeasureError(f"the divider gave no fb_clk edge between {SEARCH_FROM * 1e9:.0f} and {SEARCH_STOP * 1e9:.0f} ns")
    cycles = first[0] + T_REF * np.arange(len(DITHER) + 1)

    # The first cycle clears the PFD's start state and is not used. The divider's first edges may be a little off
    # its period, so each run places the reference against the edges that the last run measured.
    estimate = 0.0
    for attempt in range(3):
        offsets = estimate + np.concatenate([[0.0], DITHER])
        waves, edges = phase_run(bench, f"phase_lock{attempt}", cycles - offsets, max(cycles - offsets) + 0.75 * T_REF)
        fb = paired(edges["fb"], cycles, 0.3e-9)[1:]
        ref = paired(edges["ref"], (cycles - offsets)[1:])
        time, current = waves["current"]
        charges = [charge(time, current, edge - 0.3 * T_REF, edge + 0.6 * T_REF) for edge in ref]
        measured = fb - ref
        error, gain = zero_offset(measured, charges)
        if not SLOPE_RANGE[0] < gain < SLOPE_RANGE[1]:
            raise MeasureError(f"the charge changes by {gain * 1e6:.1f} uA times the offset, far from the pump current")
        cycles[1:] = fb
        if np.min(measured) - 5e-12 <= error <= np.max(measured) + 5e-12:
            break
        estimate = error
    else:
        raise BenchError(f"the zero-charge offset stayed outside the offsets tried ({error * 1e12:.1f} ps)")

    nearest = int(np.argmin(np.abs(charges)))
    ref_clock = paired(edges["ref_clock"], [ref[nearest]])[0]
    fb_clock = paired(edges["fb_clock"], [fb[nearest]])[0]
    result = {"error": error, "gain": gain, "skew": (fb_clock - fb[nearest]) - (ref_clock - ref[nearest])}
    phasors = [line_phasor(time, current, edge - 0.3 * T_REF, F_REF) for edge in ref]
    result["current_line"] = line_at(measured, phasors, error)
    result["cycle_line"] = abs(phasors[nearest])
    result["cycle_offset"] = measured[nearest]
    result["fb_edge"] = rise_time(*waves["fb"], fb[nearest], bench.vdd)
    result["reset"] = reset_width(waves, ref[nearest], bench.vdd)
    result["window"] = window_margins(waves, ref[nearest], fb[nearest], bench.vdd)
    return result


def rise_time(time, value, edge, vdd):
    low = measure.crossings(time, value, 0.1 * vdd, "rise")
    high = measure.crossings(time, value, 0.9 * vdd, "rise")
    return paired(high, [edge], 0.5e-9)[0] - paired(low, [edge], 0.5e-9)[0]


def window_margins(waves, ref_edge, fb_edge, vdd):
    """Time from the end of each PFD pulse to the delayed edge that samples it, near zero offset. A pulse that
    grows by more than this with the phase error is caught still high, so these are the lock window's edges,
    less the sampling flip-flops' setup time."""
    margins = []
    for pulse, sample, edge in (("up_pulse", "ref_sample", ref_edge), ("dn_pulse", "fb_sample", fb_edge)):
        falls = measure.crossings(*waves[pulse], vdd / 2, "fall")
        samples = measure.crossings(*waves[sample], vdd / 2, "rise")
        falls, samples = falls[(falls > edge) & (falls < edge + 2e-9)], samples[(samples > edge) & (samples < edge + 2e-9)]
        if not len(falls) or not len(samples):
            raise MeasureError(f"no {pulse} fall or {sample} rise within 2 ns of the clock edge at {edge * 1e9:.3f} ns")
        margins.append(samples[0] - falls[0])
    return tuple(margins)


def reset_width(waves, edge, vdd):
    """Time that up and dn are both high after a reference edge."""
    times = {}
    for key in ("up", "dn"):
        for direction in ("rise", "fall"):
            crossings = measure.crossings(*waves[key], vdd / 2, direction)
            later = crossings[(crossings > edge - 0.1e-9) & (crossings < edge + 2e-9)]
            if not len(later):
                raise MeasureError(f"{key} has no {direction} within 2 ns of the reference edge")
            times[key, direction] = later[0]
    width = min(times["up", "fall"], times["dn", "fall"]) - max(times["up", "rise"], times["dn", "rise"])
    if width <= 0:
        raise MeasureError("up and dn do not overlap, so the PFD has a dead zone")
    return width


# PUMP CURRENTS AND REPLICA LOOP

def pump(bench):
    """Pump alone, vctrl held by the bench: currents, kicks into the replica node, hold gate, and the filter's values."""
    vdd = bench.vdd
    nets = bench.nets()
    levels = [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]
    lines = bench.preamble("pump")
    lines += ["", "* SUPPLY AND BIAS", f"vsupply vdd 0 {vdd}", "vpd pd 0 0", instance("xbias", "bias", nets),
              "rib_vco vdd ib_vco 10k", "rib_cml vdd ib_cml 10k", "rib_cmp vdd ib_cmp 10k"]
    # A 6 ns up pulse from 2 ns and a 6 ns dn pulse from 12 ns, with the PFD's edges and drive
    lines += ["", "* PUMP DRIVE"]
    for name, start, high in (("up", "2n", True), ("upb", "2n", False), ("dn", "12n", True), ("dnb", "12n", False)):
        low, top = ("0", "{vdd}") if high else ("{vdd}", "0")
        lines += [f"v{name} {name}_drive 0 pulse({low} {top} {start} 50p 50p 6n 20n)", f"r{name} {name}_drive {name} 1k"]
    lines += ["", "* PUMP AND FILTER", "ven cp_en 0 {vdd}", "vhold vctrl_hold 0 0", instance("xcp", "charge_pump", nets | {"vctrl": "pump_out"}),
              "vsense pump_out vctrl 0", instance("xlf", "loop_filter", nets), "vforce vctrl 0 {vdd/2}",
              f"ikick 0 xcp.replica pulse(0 {KICK_CURRENT} 1 50p 50p {KICK_LENGTH} 1)",
              "", "* FILTER ON ITS OWN", "vfilter filter_check 0 dc {vdd/2} ac 1", "xfilter filter_check 0 loop_filter"]
    lines += ["", ".option method=trap", ".control", "set num_threads=1"]

    # R and C1 from the admittance at 1 MHz, less the shunt part found at 1 GHz
    lines += ["ac lin 1 1g 1g", "let c_shunt = imag(-i(vfilter))/(2*pi*frequency)", 'echo "@@ c_filter $&c_shunt"',
              'set c_shunt = "$&c_shunt"', "ac lin 1 1meg 1meg", "let y_rest = -i(vfilter) - j(2*pi*frequency*$c_shunt)",
              "let z_rest = 1/y_rest", "let r_filter = real(z_rest)", "let c1_filter = -1/(2*pi*frequency*imag(z_rest))",
              'echo "@@ r_filter $&r_filter"', 'echo "@@ c1_filter $&c1_filter"']

    # A 6 ns up pulse, then a 6 ns dn pulse, each read over 2 ns once the steering has settled
    for index, level in enumerate(levels):
        lines += [f"alter vforce dc = {level:.5f}", "tran 20p 20n 0 50p", "meas tran pump_up avg i(vsense) from=5n to=7n",
                  "meas tran pump_dn avg i(vsense) from=15n to=17n", f'echo "@@ up_{index} $&pump_up"', f'echo "@@ dn_{index} $&pump_dn"']

    # Charge of single up and dn pulses of two widths, vctrl at vmid
    lines += ["alter vforce dc = {vdd/2}"]
    for label, width in (("short", SHORT_PULSE), ("long", SHORT_PULSE + LONG_EXTRA)):
        lines += [f"alter @v{name}[pulse] = [ {low} {top} {start} 50p 50p {width:.4e} 20n ]"
                  for name, start, low, top in (("up", "2n", "0", "{vdd}"), ("upb", "2n", "{vdd}", "0"),
                                                 ("dn", "12n", "0", "{vdd}"), ("dnb", "12n", "{vdd}", "0"))]
        lines += ["tran 20p 20n 0 50p", "meas tran pulse_up integ i(vsense) from=1n to=11n", "meas tran pulse_dn integ i(vsense) from=11n to=20n",
                  f'echo "@@ q_up_{label} $&pulse_up"', f'echo "@@ q_dn_{label} $&pulse_dn"']

    # Kicks into the replica node with the pump idle
    lines += ["alter @vup[pulse] = [ 0 {vdd} 1 50p 50p 6n 1 ]", "alter @vupb[pulse] = [ {vdd} 0 1 50p 50p 6n 1 ]",
              "alter @vdn[pulse] = [ 0 {vdd} 1 50p 50p 6n 1 ]", "alter @vdnb[pulse] = [ {vdd} 0 1 50p 50p 6n 1 ]",
              f"alter @ikick[pulse] = [ 0 {KICK_CURRENT} {KICK_AT} 50p 50p {KICK_LENGTH} 1 ]"]
    for index, level in enumerate(levels):
        lines += [f"alter vforce dc = {level:.5f}", f"tran 1n {KICK_STOP} 0 2n", f"wrdata kick{index}.data v(xcp.replica)"]

    # Hold gate resistance, vctrl 0.1 V above vmid, pump off
    lines += ["alter ven dc = 0", "alter vhold dc = {vdd}", f"alter vforce dc = {vdd / 2 + 0.1:.5f}", "op",
              "let hold_ohm = (v(vctrl) - v(vmid))/(-i(vforce))", 'echo "@@ hold_ohm $&hold_ohm"', ".endc", ".end"]
    lines = [line.replace("{vdd}", f"{vdd}").replace("{vdd/2}", f"{vdd / 2:.5f}") for line in lines]
    expect = [f"{kind}_{index}" for kind in ("up", "dn") for index in range(3)] + ["c_filter", "r_filter", "c1_filter", "hold_ohm"]
    expect += [f"q_{kind}_{label}" for kind in ("up", "dn") for label in ("short", "long")]
    folder, found = bench.simulate("pump", lines, expect)

    ups = [found[f"up_{index}"] for index in range(3)]
    downs = [-found[f"dn_{index}"] for index in range(3)]
    kicks = []
    for index in range(3):
        waves = measure.read_columns(folder / f"kick{index}.data", ["replica"])
        kicks.append(damping(*waves["replica"], KICK_AT + KICK_LENGTH + 0.5e-9, KICK_STOP))
    return found, ups, downs, kicks


def main():
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        phase = static_phase(bench)
        print(f"static_phase_error_ps = {phase['error'] * 1e12:.3f}")
        print(f"path_skew_ps = {phase['skew'] * 1e12:.2f}")
        print(f"fb_edge_ps = {phase['fb_edge'] * 1e12:.1f}")
        print(f"reset_ps = {phase['reset'] * 1e12:.1f}")
        print(f"phase_slope_ua = {phase['gain'] * 1e6:.2f}")
        late, early = phase["window"]
        print(f"window_late_ps = {late * 1e12:.1f}")
        print(f"window_early_ps = {-early * 1e12:.1f}")
        print(f"window_asymmetry_pct = {200 * (late - early) / (late + early):.2f}")
        if bench.sample:
            print(f"cpu_s = {bench.cpu:.1f}")
            print(f"reruns_without_klu = {bench.reruns}")
            return 0

        found, ups, downs, kicks = pump(bench)
        mismatches = [mismatch_pct(up, down) for up, down in zip(ups, downs)]
        icp = (ups[1] + downs[1]) / 2
        print(f"icp_up_ua = {ups[1] * 1e6:.2f}")
        print(f"icp_dn_ua = {downs[1] * 1e6:.2f}")
        for name, value in zip(("low", "mid", "high"), mismatches):
            print(f"mismatch_{name}_pct = {value:.3f}")
        print(f"mismatch_pct = {abs(worst(mismatches)):.3f}")
        for name, (zeta, ring) in zip(("low", "mid", "high"), kicks):
            print(f"damping_{name} = {zeta:.3f}")
        zeta, ring = min(kicks)
        print(f"damping_min = {zeta:.3f}")
        print(f"replica_ring_mhz = {ring / 1e6:.2f}")
        print(f"lf_r_kohm = {found['r_filter'] / 1e3:.3f}")
        print(f"lf_c1_pf = {found['c1_filter'] * 1e12:.3f}")
        print(f"lf_shunt_pf = {found['c_filter'] * 1e12:.4f}")
        print(f"hold_kohm = {found['hold_ohm'] / 1e3:.2f}")

        # The gate alone, from the top of the pump window into C1; vmid's own settling is the bias bench's.
        step = bench.vdd - WINDOW_MARGIN - bench.vdd / 2
        print(f"hold_gate_us = {found['hold_ohm'] * found['c1_filter'] * math.log(step / HOLD_LIMIT) * 1e6:.3f}")

        for kind, current in (("up", ups[1]), ("dn", -downs[1])):
            extra = found[f"q_{kind}_long"] - found[f"q_{kind}_short"]
            print(f"gain_{kind}_500ps = {extra / LONG_EXTRA / current:.4f}")

        band, frequency, kvco = tune(bench)
        c_total, c_vco, impedance = vctrl_load(bench, band)
        line = phase["current_line"] * impedance
        print(f"band_code = {band}")
        print(f"band_freq_ghz = {frequency / 1e9:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"c2_pf = {c_total * 1e12:.4f}")
        print(f"c2_vco_pf = {c_vco * 1e12:.4f}")
        print(f"z100_kohm = {impedance / 1e3:.3f}")
        print(f"i100_ua = {phase['current_line'] * 1e6:.4f}")
        print(f"i100_cycle_ua = {phase['cycle_line'] * 1e6:.4f}")
        print(f"cycle_offset_ps = {phase['cycle_offset'] * 1e12:.2f}")
        print(f"v100_mv = {line * 1e3:.4f}")
        print(f"spur_dbc = {spur_dbc(kvco, line):.2f}")
        print(f"spur_cycle_dbc = {spur_dbc(kvco, phase['cycle_line'] * impedance):.2f}")
        print("# spur_dbc: the 100 MHz line of the pump current at the fitted zero-charge offset; spur_cycle_dbc: the "
              "line of the cycle nearest it, which carries that cycle's net charge")
        for group in ("phase", "pump", "oscillator", "vctrl_load"):
            print(f"cpu_{group}_s = {sum(spent for name, spent in bench.spent.items() if name.startswith(group)):.1f}")
        print(f"cpu_s = {bench.cpu:.1f}")
        print(f"reruns_without_klu = {bench.reruns}")
        print(f"runs = {bench.runs}")
    except (BenchError, MeasureError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
