"""Block measurements that the sampled loop model is fitted to, each through the corner's header and netlist."""

import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
COILS = ["spice/coil_main.spice", "spice/coil_tail.spice"]
VCO = "spice/vco.spice"

F_TARGET = 3.2e9
T_REF = 10e-9
STEP = 6.25e-12                 # 50 steps a VCO cycle
OSCILLATOR_STOP = 9e-9
BAND_STOP = 6e-9                # band frequencies only; their fits hold against 9 ns runs
CHAIN_STOPS = (13e-9, 23e-9)
CHAIN_SETTLE = 6e-9
KVCO_SPAN = 0.05                # each side of the lock point
WINDOW_OFFSETS = (-0.35, -0.175, 0.0, 0.175, 0.35)  # lock points that calibration allows, from vmid
KVCO_GUESS = 55e6
BAND_BITS = 5
FALLBACK_CODES = (0, 16, 31)
LAGS = (150e-12, 450e-12)       # feedback lags of the pump's pulse runs, each also run as a lead
AC_FIT = (30e3, 30e6)
BRANCH_FIT = (1e6, 50e6)        # the loop's band; slower settling of the varactor taps is left out
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
KICK_CURRENT = 8e-3             # start-up pulse across the tank, about 0.3 V on its 1.3 pF
KICK_DELAY = 50e-12
KICK_WIDTH = 40e-12
# KLU for speed. Ten times the default gmin holds the TSPC divider's dynamic nodes while its clock stands still
# in the operating point, which otherwise fails at ff.
TRANSIENT_OPTIONS = [".option gmin=1e-11", ".options klu"]


class BlockError(Exception):
    pass


# DECKS

def subckt_ports(text, cell):
    """Port names of .subckt cell in a netlist, with + continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BlockError(f"no .subckt {cell} in the netlist")


class Runner:
    """ngspice runs in one folder, with their CPU time summed."""

    def __init__(self, workdir, header, netlist, vdd):
        self.folder = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        for path in [self.header, self.netlist] + [ROOT / name for name in COILS + [VCO]]:
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.cells = self.netlist.read_text()
        self.cpu = 0.0

    def ports(self, cell):
        if cell == "vco":
            return subckt_ports((ROOT / VCO).read_text(), cell)
        return subckt_ports(self.cells, cell)

    def instance(self, name, cell, nets):
        """Instance line by port name. nets maps each port to its net; unnamed ports keep their own name."""
        return f"x{name} " + " ".join(nets.get(port, port) for port in self.ports(cell)) + f" {cell}"

    def head(self, title):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in COILS + [VCO]]
        return lines

    def drives(self, levels):
        """Static logic levels, each through 1 kohm."""
        lines = ["", "* SUPPLY AND STATIC CONTROLS", f"vdd vdd 0 {self.vdd}"]
        for name, level in levels.items():
            lines += [f"v{name} {name}_drive 0 {level * self.vdd}", f"r{name} {name}_drive {name} 1k"]
        return lines

    def simulate(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        # The kit's models bin multi-finger devices by finger width only in the hsa mode, which ngspice reads
        # from a start-up file before the deck, so each run folder gets one.
        (folder / ".spiceinit").write_text(SPICEINIT)
        # With KLU a start now and then runs a varactor gate to hundreds of volts in one Newton step, out of range
        # of the kit model's cosh, so such a deck is run once more with the default solver.
        for deck in (text, text.replace(".options klu", "")):
            (folder / "deck.sp").write_text(deck)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            log = done.stdout + done.stderr
            (folder / "ngspice.log").write_text(log)
            bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                                r"Unable to open|no such vector|could not find|singular", line)]
            if not any("out of range for cosh" in line for line in bad) or deck != text or ".options klu" not in text:
                break
        if done.returncode or bad:
            raise BlockError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
        return folder, log

    def transient(self, name, text, saves, stop):
        vectors = " ".join(f"v({node})" for node in saves)
        control = ["", *TRANSIENT_OPTIONS, ".control", "set num_threads=1", "option method=trap", f"save {vectors}",
                   f"tran {STEP / 2:.4e} {stop:.6e} 0 {STEP:.4e}", f"wrdata waves.data {vectors}", "quit", ".endc", ".end"]
        folder, _ = self.simulate(name, text + "\n".join(control) + "\n")
        return measure.read_columns(folder / "waves.data", list(saves))


def codes(band, tail, cur, fallback):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}
    levels |= {f"tail{bit}": (tail >> bit) & 1 for bit in range(3)}
    levels |= {f"cur{bit}": (cur >> bit) & 1 for bit in range(3)}
    return levels | {"fallback": int(fallback)}


# OSCILLATOR

def oscillator_deck(runner, band, vctrl, tail, cur, fallback, divider=False):
    """The VCO with the blocks on its tank (comparator and quadrature divider), the converters on the divider,
    and vctrl from a source. With divider, ck0_raw drives the TSPC divider and the other phases its dummy input,
    as in the top; the gates and the PFD are left out, and capacitors of their input size stand in."""
    vdd = runner.vdd
    lines = runner.head("montail oscillator frequency")
    levels = codes(band, tail, cur, fallback) | {"pd": 0, "amp_strobe": 0} | {f"amp_level{bit}": 0 for bit in range(7)}
    lines += runner.drives(levels)
    lines += [f"vctrl vctrl_drive 0 {vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]
    tank = {"vss": "0", "outp": "tankp", "outn": "tankn"}
    lines += ["", "* OSCILLATOR AND ITS LOADS",
              runner.instance("bias", "bias", {"vss": "0"}),
              runner.instance("vco", "vco", tank),
              runner.instance("amp", "amp_cmp", {"vss": "0", "inp": "tankp", "inn": "tankn", "strobe": "amp_strobe", "ok": "amp_ok"}
                              | {f"level{bit}": f"amp_level{bit}" for bit in range(7)}),
              runner.instance("quad", "quad_div", {"vss": "0", "inp": "tankp", "inn": "tankn"}),
              # The pump's mirror is absent here, so a resistor stands in for its diode.
              "rib_cp vdd ib_cp 35k"]
    for pin, (plus, minus) in {"ck0": ("ip", "in"), "ck90": ("qp", "qn"), "ck180": ("in", "ip"), "ck270": ("qn", "qp")}.items():
        raw = f"{pin}_raw"
        lines += [runner.instance(f"conv_{pin}", "cml2cmos", {"vss": "0", "inp": plus, "inn": minus, "out": raw}),
                  f"xload_{pin} {raw} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]
        if divider and pin == "ck0":
            lines += [runner.instance("fb", "tspc_div16", {"vss": "0", "clk": raw, "out": "fb_clk"}),
                      "xload_fb fb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16"]
        elif divider:
            lines += [runner.instance(f"dummy_{pin}", "tspc_load", {"vss": "0", "clk": raw})]
    # The tank starts at its operating point from a current pulse (see kick_source in model/loop.py). A noiseless
    # divider would stay at its balanced operating point, so it starts 20 mV off it. With the TSPC divider
    # attached, that start gave no operating point at ff, and the tank's kick alone starts the divider.
    lines += ["", "* KICK", f"ikick tankp tankn pulse(0 {KICK_CURRENT} {KICK_DELAY:.3e} 20p 20p {KICK_WIDTH:.3e})"]
    if not divider:
        lines += [f".ic v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
    return "\n".join(lines) + "\n"


def tank_frequency(waves, positive="tankp", negative="tankn", stop=None):
    """Mean frequency over the second half of the run, or of its first stop seconds."""
    time, high = waves[positive]
    _, low = waves[negative]
    stop = time[-1] if stop is None else stop
    return measure.frequency(measure.crossings(time, high - low, 0.0, "rise"), stop / 2, stop)


def tank_amplitude(waves, positive="tankp", negative="tankn"):
    """Differential peak amplitude over the second half of the run."""
    time, high = waves[positive]
    _, low = waves[negative]
    late = time >= time[-1] / 2
    value = (high - low)[late]
    return (np.max(value) - np.min(value)) / 2


def oscillator(runner, name, band, vctrl, tail, cur, fallback, stop=OSCILLATOR_STOP, frequency_stop=None):
    """Frequency and differential amplitude of the loaded VCO. The frequency is taken over the second half of
    the first frequency_stop seconds (the whole run by default), the amplitude over the run's second half."""
    waves = runner.transient(name, oscillator_deck(runner, band, vctrl, tail, cur, fallback), ("tankp", "tankn"), stop)
    return tank_frequency(waves, stop=frequency_stop), tank_amplitude(waves)


def oscillator_frequency(runner, name, band, vctrl, tail, cur, fallback, stop=OSCILLATOR_STOP):
    return oscillator(runner, name, band, vctrl, tail, cur, fallback, stop)[0]


def bank_fit(measured):
    """The bank's capacitance superposition with one curvature term: 1/f^2 = a (1 + X + c X^2), X the sum of the
    set bits' terms. a comes from the all-zero code, each bit's term from that bit alone, and c so that the
    all-one code fits too. measured maps band code to Hz and must hold those seven codes.
    Returns (the 32 fitted frequencies, the bits' terms)."""
    needed = [0] + [1 << bit for bit in range(BAND_BITS)] + [2 ** BAND_BITS - 1]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise BlockError(f"the bank fit needs codes {needed}, and {missing} are missing")
    base = 1 / measured[0] ** 2
    alone = [1 / measured[1 << bit] ** 2 / base - 1 for bit in range(BAND_BITS)]
    every = 1 / measured[2 ** BAND_BITS - 1] ** 2 / base - 1
    if min(alone) <= 0:
        raise BlockError("a bank bit alone does not lower the frequency below the all-zero code's")

    def terms(curvature):
        if abs(curvature) < 1e-12:
            return alone
        return [(math.sqrt(1 + 4 * curvature * y) - 1) / (2 * curvature) for y in alone]

    def misfit(curvature):
        total = sum(terms(curvature))
        return total + curvature * total * total - every

    # Bisection between the largest negative curvature the roots allow and a curvature far above any tank's.
    low, high = -0.999 / (4 * max(alone)), 10.0
    if misfit(low) * misfit(high) > 0:
        raise BlockError("no curvature of the bank fits the all-one code")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if misfit(low) * misfit(middle) > 0 else (low, middle)
    curvature = (low + high) / 2
    bits = terms(curvature)
    totals = [bank_total(bits, code) for code in range(2 ** BAND_BITS)]
    return [1 / math.sqrt(base * (1 + x + curvature * x * x)) for x in totals], bits


def bank_total(bits, code):
    return sum(bits[bit] for bit in range(BAND_BITS) if (code >> bit) & 1)


def scaled_fit(bits, measured):
    """A second mode's table on the first mode's bit terms: 1/f^2 = a (1 + u X + v X^2), with a from the all-zero
    code and u, v fitted to the other measured codes (at least two)."""
    if 0 not in measured or len(measured) < 3:
        raise BlockError(f"the second mode needs the all-zero code and two more, has {sorted(measured)}")
    base = 1 / measured[0] ** 2
    codes_used = [code for code in measured if code != 0]
    rows = [[bank_total(bits, code), bank_total(bits, code) ** 2] for code in codes_used]
    values = [1 / measured[code] ** 2 / base - 1 for code in codes_used]
    (linear, square), _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < 2:
        raise BlockError(f"the codes {sorted(measured)} cannot set the second mode's scale and curvature")
    totals = [bank_total(bits, code) for code in range(2 ** BAND_BITS)]
    return [1 / math.sqrt(base * (1 + linear * x + square * x * x)) for x in totals]


def band_tables(workdir, header, netlist, vdd, tail, cur, vmid=None):
    """Band tables at vmid in both modes. Tail mode: the all-zero code, each bit alone and the all-one code,
    fitted as a capacitance superposition with one curvature term. Fallback: the all-zero code, the top bit
    alone and the all-one code, fitted on the tail mode's bit terms with a scale and curvature of its own.
    The code nearest 3.2 GHz that no fit has used is then measured in both modes as the check, and the fits'
    errors there are reported before the tables take the measured values. The lock band is the code nearest
    3.2 GHz in tail mode. Returns ({tail, fallback, check_band, lock_band, check_amplitude, fit_error_tail,
    fit_error_fallback, measured}, cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    vmid = runner.vdd / 2 if vmid is None else vmid
    tail_codes = [0] + [1 << bit for bit in range(BAND_BITS)] + [2 ** BAND_BITS - 1]
    measured = {"tail": {}, "fallback": {}}
    for code in tail_codes:
        measured["tail"][code] = oscillator_frequency(runner, f"band_tail_{code}", code, vmid, tail, cur, False, BAND_STOP)
    for code in FALLBACK_CODES:
        measured["fallback"][code] = oscillator_frequency(runner, f"band_fallback_{code}", code, vmid, tail, cur, True, BAND_STOP)
    tables, bits = {}, None
    tables["tail"], bits = bank_fit(measured["tail"])
    tables["fallback"] = scaled_fit(bits, measured["fallback"])

    unused = [code for code in range(2 ** BAND_BITS) if code not in measured["tail"] and code not in measured["fallback"]]
    check = min(unused, key=lambda code: abs(tables["tail"][code] - F_TARGET))
    errors, amplitudes = {}, {}
    for mode in ("tail", "fallback"):
        # The check run is long for its amplitude, and its frequency is read over the same time span as the fitted codes.
        found, amplitudes[mode] = oscillator(runner, f"band_{mode}_{check}_check", check, vmid, tail, cur, mode == "fallback",
                                             frequency_stop=BAND_STOP)
        errors[mode] = (tables[mode][check] - found) / found
        measured[mode][check] = found

    # The check band keeps its measured value, since the loop locks on it.
    for mode in ("tail", "fallback"):
        tables[mode][check] = measured[mode][check]
    lock = min(range(2 ** BAND_BITS), key=lambda code: abs(tables["tail"][code] - F_TARGET))
    return {"tail": tables["tail"], "fallback": tables["fallback"], "check_band": check, "lock_band": lock,
            "check_amplitude": amplitudes,
            "fit_error_tail": errors["tail"], "fit_error_fallback": errors["fallback"], "measured": measured}, runner.cpu


def amplitude_tables(workdir, header, netlist, vdd, band, vmid, tail, cur, known):
    """Tank amplitude against the core-current and tail codes at one band, as calibration sees it (vctrl at
    vmid), for the cocotb plant. Fallback is measured at cur 0, the preset cur and 7, tail mode at tail codes 0,
    the preset and 7 at the preset cur, and both are interpolated between them. Tail mode at other cur codes is
    scaled with the fallback amplitude, which assumes that the tail gain does not move with cur. known holds the
    amplitudes already measured at the preset codes ({"tail": V, "fallback": V}).
    Returns ({fallback: [8], tail: [8][8], tail_gain: [8]}, cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    fallback, gain = {cur: known["fallback"]}, {tail: known["tail"] / known["fallback"]}
    for code in sorted({0, 7} - {cur}):
        fallback[code] = oscillator(runner, f"amp_fallback_cur{code}", band, vmid, tail, code, True)[1]
    for code in sorted({0, 7} - {tail}):
        gain[code] = oscillator(runner, f"amp_tail_{code}", band, vmid, code, cur, False)[1] / known["fallback"]
    fallback_table = [float(np.interp(code, sorted(fallback), [fallback[c] for c in sorted(fallback)])) for code in range(8)]
    gain_table = [float(np.interp(code, sorted(gain), [gain[c] for c in sorted(gain)])) for code in range(8)]
    tail_table = [[level * g for g in gain_table] for level in fallback_table]
    return {"fallback": fallback_table, "tail": tail_table, "tail_gain": gain_table}, runner.cpu


def kvco(workdir, header, netlist, vdd, band, f_band, vmid, tail, cur, fallback=False):
    """KVCO at the lock point: two runs KVCO_SPAN either side of the vctrl that the band's vmid frequency and
    a nominal gain point to, each with the feedback divider, whose delay they also give when fb_clk has an edge
    after the oscillator settled. Returns ((kvco_hz_per_v, lock_vctrl, delay or None), cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    mode = "fallback" if fallback else "tail"
    centre = vmid + (F_TARGET - f_band) / KVCO_GUESS
    points, delays = [], []
    for side in (-1, 1):
        vctrl = centre + side * KVCO_SPAN
        found, delay = chain_run(runner, f"kvco_{mode}_{band}_{side:+d}", band, vctrl, tail, cur, fallback, CHAIN_STOPS[0])
        points.append((vctrl, found))
        delays += [delay] if delay is not None else []
    (v0, f0), (v1, f1) = points
    gain = (f1 - f0) / (v1 - v0)
    if gain <= 0:
        raise BlockError(f"the VCO does not tune up with vctrl at band {band}: {f0 / 1e9:.5f} GHz at {v0:.3f} V, {f1 / 1e9:.5f} GHz at {v1:.3f} V")
    lock = v0 + (F_TARGET - f0) / gain
    return (gain, lock, float(np.mean(delays)) if delays else None), runner.cpu


def local_slopes(points, span):
    """Slope at each centre from the frequencies at centre - span and centre + span. points maps each centre to
    that pair (Hz). Returns [(centre, Hz/V)] in centre order."""
    if span <= 0 or not points:
        raise BlockError("local slopes need a positive span and at least one point")
    slopes = []
    for centre in sorted(points):
        low, high = points[centre]
        if not (math.isfinite(low) and math.isfinite(high)):
            raise BlockError(f"no frequency either side of {centre:.3f} V")
        slopes.append((centre, (high - low) / (2 * span)))
    return slopes


def kvco_window(workdir, header, netlist, vdd, band, vmid, tail, cur, fallback=False, offsets=WINDOW_OFFSETS,
                span=KVCO_SPAN):
    """KVCO at vmid plus each offset at one band, from the loaded oscillator span either side of each point.
    Returns ([(vctrl, kvco_hz_per_v)], cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    points = {}
    for index, offset in enumerate(offsets):
        centre = vmid + offset
        points[centre] = tuple(oscillator_frequency(runner, f"window_{index}_{side:+d}", band, centre + side * span, tail, cur,
                                                    fallback) for side in (-1, 1))
    slopes = local_slopes(points, span)
    flat = [(centre, slope) for centre, slope in slopes if slope <= 0]
    if flat:
        raise BlockError(f"the VCO does not tune up with vctrl at band {band} near {flat[0][0]:.3f} V")
    return slopes, runner.cpu


# PUMP AND PFD

def pump_deck(runner, vctrl, lags):
    """Bias, PFD and pump with vctrl held by a source. One reference edge each period from the second; the
    feedback edge follows it by each lag in turn (a negative lag leads), after one period at the first lag."""
    vdd, edge = runner.vdd, 50e-12
    lines = runner.head("montail pfd and pump")
    lines += runner.drives({"pd": 0, "cp_en": 1, "vctrl_hold": 0})
    start = T_REF
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, lag in enumerate([lags[0]] + list(lags)):
        rise = start + index * T_REF
        ref += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0.0)]
        fb += [(rise + lag, 0.0), (rise + lag + edge, vdd), (rise + lag + T_REF / 2, vdd), (rise + lag + T_REF / 2 + edge, 0.0)]
    lines += ["", "* CLOCKS THROUGH 50 OHM"]
    for name, points in (("ref", ref), ("fb", fb)):
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in sorted(points))
        lines += [f"v{name} {name}_drive 0 pwl({text})", f"r{name} {name}_drive {name} 50"]
    lines += ["", "* BLOCKS",
              runner.instance("bias", "bias", {"vss": "0"}),
              runner.instance("pfd", "pfd", {"vss": "0"}),
              runner.instance("cp", "charge_pump", {"vss": "0"}),
              f"vsense vctrl 0 {vctrl:.6f}"]
    return "\n".join(lines) + "\n", start + (len(lags) + 1) * T_REF


def pump_pulses(workdir, header, netlist, vdd, vctrl):
    """Pump charge per reference period against the feedback lag, and the PFD's reset pulse, with vctrl held.
    icp_up is the slope of the charge over the lags where up is the wider pulse, icp_dn over the leads.
    t_reset is the dn pulse's width where feedback lags (and the up pulse's where it leads), at vdd/2.
    Returns ({icp_up, icp_dn, t_reset, offset_charge}, cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    lags = [LAGS[0], LAGS[1], -LAGS[0], -LAGS[1]]
    text, stop = pump_deck(runner, vctrl, lags)
    control = ["", ".options klu", ".control", "set num_threads=1", "option method=trap", "save i(vsense) v(up) v(dn)",
               f"tran 5e-12 {stop:.6e} 0 20e-12", "wrdata waves.data i(vsense) v(up) v(dn)", "quit", ".endc", ".end"]
    folder, _ = runner.simulate("pump_pulses", text + "\n".join(control) + "\n")
    waves = measure.read_columns(folder / "waves.data", ["i(vsense)", "v(up)", "v(dn)"])
    time, current = waves["i(vsense)"]
    charges, widths = [], []
    for index, lag in enumerate(lags):
        # From 2 ns before the lag's reference edge.
        start = (index + 2) * T_REF - 2e-9
        window = (time >= start) & (time <= start + T_REF)
        if np.count_nonzero(window) < 10:
            raise BlockError(f"no samples in the pump window of lag {lag * 1e12:.0f} ps")
        # Current that the pump pushes into vctrl enters the sense source at its positive end.
        charges.append(np.trapezoid(current[window], time[window]))
        short = "dn" if lag > 0 else "up"
        t, v = waves[f"v({short})"]
        select = (t >= start) & (t <= start + T_REF)
        rises = measure.crossings(t[select], v[select], runner.vdd / 2, "rise")
        falls = measure.crossings(t[select], v[select], runner.vdd / 2, "fall")
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise BlockError(f"{short} gave {len(rises)} rises and {len(falls)} falls in the period of lag {lag * 1e12:.0f} ps")
        widths.append(falls[0] - rises[0])
    q_lag_short, q_lag_long, q_lead_short, q_lead_long = charges
    icp_up = (q_lag_long - q_lag_short) / (LAGS[1] - LAGS[0])
    icp_dn = -(q_lead_long - q_lead_short) / (LAGS[1] - LAGS[0])
    if icp_up <= 0 or icp_dn <= 0:
        raise BlockError(f"the pump's charge does not follow the phase error: up {icp_up * 1e6:.1f} uA, dn {icp_dn * 1e6:.1f} uA")
    # Charge left at zero error, extrapolated from both sides.
    offset = ((q_lag_short - icp_up * LAGS[0]) + (q_lead_short + icp_dn * LAGS[0])) / 2
    return {"icp_up": icp_up, "icp_dn": icp_dn, "t_reset": float(np.mean(widths)), "offset_charge": offset}, runner.cpu


def pump_currents(workdir, header, netlist, vdd, vctrl):
    """DC up and down currents into vctrl held at a source, with the real bias. Returns ((up, dn, vmid), cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    results = []
    for name, up, dn in (("pump_up", 1, 0), ("pump_dn", 0, 1)):
        lines = runner.head("montail pump currents")
        lines += runner.drives({"pd": 0, "cp_en": 1, "vctrl_hold": 0, "up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
        lines += ["", "* BLOCKS", runner.instance("bias", "bias", {"vss": "0"}), runner.instance("cp", "charge_pump", {"vss": "0"}),
                  f"vsense vctrl 0 {vctrl:.6f}",
                  "", ".control", "set num_threads=1", "op", "print i(vsense) v(vmid)", "quit", ".endc", ".end"]
        _, log = runner.simulate(name, "\n".join(lines) + "\n")
        results.append((printed(log, "i(vsense)"), printed(log, "v(vmid)")))
    up, dn = results[0][0], -results[1][0]
    if up <= 0 or dn <= 0:
        raise BlockError(f"the pump does not source and sink: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA")
    return (up, dn, results[0][1]), runner.cpu


def hold_leakage(workdir, header, netlist, vdd, band, tail, cur, vctrl, fallback=False):
    """DC current into vctrl, held at a source, from the pump with cp_en low and the VCO's varactors, with vctrl
    released from vmid. This is what moves vctrl while the pump is frozen over a loss of reference.
    Returns (amperes into vctrl, cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    lines = runner.head("montail vctrl leakage")
    lines += runner.drives(codes(band, tail, cur, fallback) | {"pd": 0, "cp_en": 0, "vctrl_hold": 0, "up": 0, "upb": 1,
                                                                "dn": 0, "dnb": 1})
    lines += ["", "* BLOCKS", runner.instance("bias", "bias", {"vss": "0"}), runner.instance("cp", "charge_pump", {"vss": "0"}),
              runner.instance("vco", "vco", {"vss": "0", "outp": "tankp", "outn": "tankn"}),
              f"vsense vctrl 0 {vctrl:.6f}",
              "", ".control", "set num_threads=1", "op", "print i(vsense)", "quit", ".endc", ".end"]
    _, log = runner.simulate("hold_leakage", "\n".join(lines) + "\n")
    # Current that the blocks push into vctrl enters the sense source at its positive end.
    return printed(log, "i(vsense)"), runner.cpu


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def pump_noise_density(workdir, header, netlist, vdd, vctrl):
    """Output current noise of the pump with both switches on (A^2/Hz against Hz), into vctrl held through a
    noiseless 1 ohm, which turns the current into a voltage without adding noise of its own."""
    runner = Runner(workdir, header, netlist, vdd)
    lines = runner.head("montail pump noise")
    lines += runner.drives({"pd": 0, "cp_en": 1, "vctrl_hold": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0})
    lines += ["", "* BLOCKS", runner.instance("bias", "bias", {"vss": "0"}), runner.instance("cp", "charge_pump", {"vss": "0"}),
              "rsense vctrl hold 1 noisy=0", f"vhold hold 0 dc {vctrl:.6f} ac 1",
              "", ".control", "set num_threads=1", "noise v(vctrl) vhold dec 10 1k 1g", "setplot noise1",
              "wrdata pump_noise.data onoise_spectrum", "quit", ".endc", ".end"]
    folder, _ = runner.simulate("pump_noise", "\n".join(lines) + "\n")
    try:
        rows = np.loadtxt(folder / "pump_noise.data", ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{folder}: unreadable pump noise ({error})") from None
    if rows.shape[1] != 2 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)) or np.any(rows[:, 1] <= 0):
        raise BlockError(f"{folder}: the pump noise is not a positive finite spectrum ({rows.shape})")
    return (rows[:, 0], rows[:, 1] ** 2), runner.cpu


# LOOP FILTER AND VCTRL LOAD

def admittance_deck(runner, blocks, levels, vctrl):
    lines = runner.head("montail vctrl admittance")
    lines += runner.drives(levels)
    lines += ["", "* BLOCKS ON VCTRL"] + blocks
    lines += [f"vsense vctrl 0 dc {vctrl:.6f} ac 1",
              "", ".control", "set num_threads=1", "ac dec 20 10k 100meg",
              "let yr = -real(i(vsense))", "let yi = -imag(i(vsense))", "wrdata admittance.data yr yi", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittance(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: unreadable admittance ({error})") from None
    if rows.shape[1] != 4 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path}: expected 4 finite columns over at least 10 frequencies, got {rows.shape}")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


def fit_filter(freq, admittance, band=AC_FIT):
    """R, C1 and C2 of C2 in parallel with R in series with C1, fitted to the admittance over the band.
    For a trial C2 the branch impedance 1/(Y - jwC2) = R + 1/(jwC1) is linear in R and 1/C1, so the search is
    over C2 alone. Returns (r, c1, c2, rms error as a share of |Y|)."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    select = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(select) < 6:
        raise BlockError(f"only {np.count_nonzero(select)} admittance points inside {band[0]:.0f} to {band[1]:.0f} Hz")
    omega, y = 2 * math.pi * freq[select], admittance[select]
    if np.any(y.imag <= 0):
        raise BlockError("the vctrl load is not capacitive over the loop's band")

    def solve(c2):
        branch = 1 / (y - 1j * omega * c2)
        matrix = np.vstack([np.ones_like(omega), 1 / (1j * omega)]).T
        stacked = np.vstack([matrix.real, matrix.imag])
        (r, elastance), *_ = np.linalg.lstsq(stacked, np.concatenate([branch.real, branch.imag]), rcond=None)
        if r <= 0 or elastance <= 0:
            return None
        model = 1j * omega * c2 + 1 / (r + 1 / (1j * omega / elastance))
        return r, 1 / elastance, c2, float(np.sqrt(np.mean(np.abs(model / y - 1) ** 2)))

    # C2 lies below the smallest capacitance that the admittance shows.
    top = float(np.min(y.imag / omega))
    best = None
    for c2 in np.linspace(top * 1e-3, top * 0.999, 400):
        found = solve(c2)
        if found and (best is None or found[3] < best[3]):
            best = found
    if best is None:
        raise BlockError("no R, C1 and C2 fit the vctrl admittance")
    low, high = max(top * 1e-3, best[2] - top / 400), min(top * 0.999, best[2] + top / 400)
    for _ in range(60):
        one, two = low + (high - low) * 0.382, low + (high - low) * 0.618
        first, second = solve(one), solve(two)
        if first is None or (second is not None and second[3] < first[3]):
            low = one
        else:
            high = two
    final = solve((low + high) / 2) or best
    return final if final[3] <= best[3] else best


def filter_values(workdir, header, netlist, vdd, band, tail, cur, vctrl, icp, kvco, fallback=False, n=32):
    """R, C1 and C2 of the loop filter from an AC run of the filter alone, and the rest of vctrl's load from two
    more: the VCO alone, fitted as the varactor branch because the oscillator follows the voltage across its
    varactors, and the pump alone (its replica amplifier sees vctrl through 1 MOhm and 0.5 pF), which tunes
    nothing and joins C2 at the crossover icp R kvco / (2 pi n). The model and loop benches both take their
    Corner from this. Returns ({r, c1, c2_filter, c_pump, c_vco, c2, at_hz, fit_error, c_var_fast,
    c_var_branch, r_var_branch, branch_fit_error}, cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    folder, _ = runner.simulate("filter_ac", admittance_deck(runner, [runner.instance("lf", "loop_filter", {"vss": "0"})], {}, vctrl))
    r, c1, c2_filter, error = fit_filter(*read_admittance(folder / "admittance.data"))
    at_hz = icp * r * kvco / (2 * math.pi * n)
    load = vctrl_load(runner, "", band, tail, cur, fallback, vctrl, at_hz)
    return {"r": r, "c1": c1, "c2_filter": c2_filter, "c2": c2_filter + load["c_pump"] + load["c_vco"], "at_hz": at_hz,
            "fit_error": error} | load, runner.cpu


def vctrl_load(runner, label, band, tail, cur, fallback, vctrl, at_hz):
    """The VCO's load on vctrl fitted as the varactor branch, and the pump's read at at_hz, each from an AC run of
    its own at this vctrl. Returns {c_var_fast, c_var_branch, r_var_branch, branch_fit_error, c_pump, c_vco}."""
    ground = {"vss": "0"}
    levels = codes(band, tail, cur, fallback) | {"pd": 0}
    vco = [runner.instance("bias", "bias", ground), runner.instance("vco", "vco", ground | {"outp": "tankp", "outn": "tankn"})]
    folder, _ = runner.simulate(f"vco_ac{label}", admittance_deck(runner, vco, levels, vctrl))
    vco_y = read_admittance(folder / "admittance.data")
    fast, branch, series, branch_error = fit_branch(*vco_y)

    levels = {"pd": 0, "cp_en": 1, "vctrl_hold": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pump = [runner.instance("bias", "bias", ground), runner.instance("cp", "charge_pump", ground)]
    folder, _ = runner.simulate(f"pump_ac{label}", admittance_deck(runner, pump, levels, vctrl))
    return {"c_var_fast": fast, "c_var_branch": branch, "r_var_branch": series, "branch_fit_error": branch_error,
            "c_pump": load_capacitance(*read_admittance(folder / "admittance.data"), at_hz),
            "c_vco": load_capacitance(*vco_y, at_hz)}


def fit_branch(freq, admittance, band=BRANCH_FIT):
    """The vctrl load's capacitance Im(Y)/w fitted as c_fast + c_branch / (1 + (w tau)^2), which is c_fast in
    parallel with c_branch through tau / c_branch. For a trial tau the fit is linear in both capacitances, so the
    search is over tau alone. Returns (c_fast, c_branch, r_branch, rms error as a share of the capacitance);
    r_branch and c_branch are 0 when no branch improves on a plain capacitor."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    select = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(select) < 6:
        raise BlockError(f"only {np.count_nonzero(select)} admittance points inside {band[0]:.0f} to {band[1]:.0f} Hz")
    omega = 2 * math.pi * freq[select]
    capacitance = admittance.imag[select] / omega
    if np.any(capacitance <= 0):
        raise BlockError("the vctrl load is not capacitive over the loop's band")

    def solve(tau):
        matrix = np.vstack([np.ones_like(omega), 1 / (1 + (omega * tau) ** 2)]).T
        (fast, branch), *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
        if fast <= 0 or branch < 0:
            return None
        model = fast + branch / (1 + (omega * tau) ** 2)
        return fast, branch, tau, float(np.sqrt(np.mean((model / capacitance - 1) ** 2)))

    plain = float(np.mean(capacitance))
    best = (plain, 0.0, 0.0, float(np.sqrt(np.mean((plain / capacitance - 1) ** 2))))
    for tau in np.logspace(-10, -5, 201):
        found = solve(tau)
        if found and found[3] < best[3]:
            best = found
    if best[1] > 0:
        low, high = best[2] / 10 ** 0.025, best[2] * 10 ** 0.025
        for _ in range(60):
            one, two = low * (high / low) ** 0.382, low * (high / low) ** 0.618
            first, second = solve(one), solve(two)
            if first is None or (second is not None and second[3] < first[3]):
                low = one
            else:
                high = two
        refined = solve(math.sqrt(low * high))
        if refined and refined[3] <= best[3]:
            best = refined
    fast, branch, tau, error = best
    return fast, branch, (tau / branch if branch > 0 else 0.0), error


def load_capacitance(freq, admittance, at_hz):
    """Im(Y)/w at at_hz, interpolated on a log frequency scale."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    if not freq[0] <= at_hz <= freq[-1]:
        raise BlockError(f"{at_hz:.3g} Hz lies outside the AC sweep ({freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    capacitance = admittance.imag / (2 * math.pi * freq)
    value = float(np.interp(math.log(at_hz), np.log(freq), capacitance))
    if value <= 0:
        raise BlockError(f"the vctrl load is not capacitive at {at_hz:.3g} Hz")
    return value


# DIVIDER DELAY

CHAIN = ("tankp", "tankn", "ip", "in", "ck0_raw", "xfb.clock1", "xfb.clock2", "xfb.clock3", "xfb.clock4", "fb_clk")


def latest(edges, before, name):
    earlier = edges[edges < before]
    if not len(earlier):
        raise BlockError(f"no {name} edge before {before * 1e9:.3f} ns")
    return earlier[-1]


def chain_delay(waves, vdd):
    """Tank zero crossing to fb_clk rising edge, traced back stage by stage from the last fb_clk edge, so that
    no stage's delay is taken modulo the VCO period. Returns (delay, stages)."""
    half = vdd / 2
    time, fb = waves["fb_clk"]
    edges = measure.crossings(time, fb, half, "rise")
    if not len(edges):
        raise BlockError("fb_clk has no rising edge")
    stages, now = {}, edges[-1]
    # TSPC stages act on their clock's rising edge and invert through their buffers.
    for node in ("xfb.clock4", "xfb.clock3", "xfb.clock2", "xfb.clock1"):
        t, v = waves[node]
        before = latest(measure.crossings(t, v, half, "rise"), now, node)
        stages[node] = now - before
        now = before
    # The divider's input inverter turns a falling ck0_raw edge into clock1's rise.
    t, v = waves["ck0_raw"]
    before = latest(measure.crossings(t, v, half, "fall"), now, "ck0_raw fall")
    stages["ck0_raw"] = now - before
    now = before
    t, plus = waves["ip"]
    _, minus = waves["in"]
    either = np.sort(np.concatenate([measure.crossings(t, plus - minus, 0.0, "rise"), measure.crossings(t, plus - minus, 0.0, "fall")]))
    before = latest(either, now, "I crossing")
    stages["ip"] = now - before
    now = before
    # The I latch tracks while the tank's positive side is high.
    t, plus = waves["tankp"]
    _, minus = waves["tankn"]
    before = latest(measure.crossings(t, plus - minus, 0.0, "rise"), now, "tank crossing")
    stages["tankp"] = now - before
    return edges[-1] - before, stages


def chain_run(runner, name, band, vctrl, tail, cur, fallback, stop):
    """Oscillator with the feedback divider. Returns (frequency, delay or None when fb_clk gave no rising edge
    after the oscillator settled)."""
    waves = runner.transient(name, oscillator_deck(runner, band, vctrl, tail, cur, fallback, divider=True), CHAIN, stop)
    time, fb = waves["fb_clk"]
    delay = None
    if np.any(measure.crossings(time, fb, runner.vdd / 2, "rise") > CHAIN_SETTLE):
        delay, _ = chain_delay(waves, runner.vdd)
    return tank_frequency(waves), delay


def divider_delay(workdir, header, netlist, vdd, band, vctrl, tail, cur, fallback=False):
    """VCO tank zero crossing to fb_clk edge at the lock point. The divider starts from its own state, so a run
    that shows no fb_clk edge after the oscillator has settled is repeated once, longer.
    Returns ((delay, f_vco), cpu_s)."""
    runner = Runner(workdir, header, netlist, vdd)
    for attempt, stop in enumerate(CHAIN_STOPS):
        found, delay = chain_run(runner, f"divider_delay{attempt}", band, vctrl, tail, cur, fallback, stop)
        if delay is not None:
            return (delay, found), runner.cpu
    raise BlockError(f"fb_clk gave no rising edge after {CHAIN_SETTLE * 1e9:.0f} ns in runs of up to {CHAIN_STOPS[-1] * 1e9:.0f} ns")
