"""Closed-loop lock of the whole transistor PLL at one corner, run as the sign-off bench `loop`."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLIES = ["spice/coil_main.spice", "spice/coil_tail.spice", "spice/vco.spice", "spice/montail.spice"]
STAND_INS = ["benches/montail_behavioural.spice"]

F_TARGET = 3.2e9
F_REF = 100e6
T_REF = 1 / F_REF
TAIL_CODE = 4                 # tail trim nearest 2f0 at typical, until calibration is modelled
START_OFFSET = 500e-12        # reference lags feedback by this at the first compared edge
LOCK_LIMIT = 50e-12
WINDOW = 20                   # reference cycles judged at the end of the run
STEP = 6.25e-12               # 50 steps a VCO cycle
SETTLE_RUN = 1.2e-6           # after the pump is enabled
TUNE_STOP = 40e-9
PRE_STOP = 45e-9
TUNE_TOLERANCE = 0.2e6
POWER_RUN = 300e-9
POWER_WINDOW = 100e-9


class LoopError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"${name} is not set; run this bench through signoff (make sim BENCH=loop)")
    return value


# DECK

def vector(name):
    return name if "#" in name else f"v({name})"


class Bench:
    def __init__(self, folder, behavioural=False):
        self.folder = Path(folder)
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = float(need("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LoopError(f"{path} is missing")
        self.behavioural = behavioural
        self.files = [ROOT / name for name in (STAND_INS if behavioural else ASSEMBLIES)]
        for path in self.files:
            if not path.is_file():
                raise LoopError(f"{path} is missing")
        self.cpu = 0.0
        self.runs = 0

    def controls(self, band, extra):
        vdd = self.vdd
        bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
        bits |= {f"tail{bit}": (TAIL_CODE >> bit) & 1 for bit in range(3)}
        bits |= {f"cur{bit}": 0 for bit in range(3)} | {f"amp_level{bit}": 0 for bit in range(7)}
        bits |= {"fallback": 0, "pd": 0, "amp_strobe": 0} | extra
        lines = ["", "* SUPPLY AND STATIC CONTROLS", f"vdd vdd 0 {vdd}"]
        for name, level in bits.items():
            lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} 1k"]
        return lines

    def control_block(self, stop, saves):
        return ["", ".control", "set num_threads=1", "save " + " ".join(map(vector, saves)),
                f"tran {STEP / 2:.4e} {stop:.6e} 0 {STEP:.4e}",
                "wrdata waves.data " + " ".join(map(vector, saves)), "quit", ".endc", ".end"]

    def oscillator_deck(self, band, vctrl, stop):
        """The oscillator with its real loads (comparator, divider, converters) and vctrl from a source."""
        vdd = self.vdd
        lines = ["* montail oscillator tuning", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.files if path.name != "montail.spice"]
        lines += self.controls(band, {})
        lines += [f"vctrl vctrl_drive 0 {vctrl:.6f}", "rvctrl vctrl_drive vctrl 1k"]
        lines += ["", "* OSCILLATOR AND ITS LOADS",
                  "xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias",
                  "xvco vdd 0 vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback tankp tankn vco",
                  "xamp vdd 0 tankp tankn ib_cmp amp_strobe amp_level0 amp_level1 amp_ok amp_cmp",
                  "xquad vdd 0 tankp tankn ib_cml ip in qp qn quad_div",
                  "xconv0 vdd 0 ip in ck0 cml2cmos", "xconv90 vdd 0 qp qn ck90 cml2cmos",
                  "xconv180 vdd 0 in ip ck180 cml2cmos", "xconv270 vdd 0 qn qp ck270 cml2cmos"]
        # The pump's mirror is absent here, so a resistor stands in for its diode.
        lines += ["rib_cp vdd ib_cp 35k"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74"]
        lines += ["", "* KICK", f".ic v(tankp)={vdd / 2 + 0.2:.4f} v(tankn)={vdd / 2 - 0.2:.4f} v(ip)={vdd - 0.23:.4f} v(in)={vdd - 0.25:.4f}"]
        return "\n".join(lines + self.control_block(stop, ("tankp", "tankn"))) + "\n"

    def deck(self, band, vctrl, stop, ref_delay=None, enable_at=None, saves=(), outputs=0):
        vdd = self.vdd
        lines = ["* montail closed loop", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.files]
        lines += self.controls(band, {"vctrl_hold": 0, "out_en": outputs})

        lines += ["", "* PUMP ENABLE"]
        if enable_at is None:
            lines += ["vcp_en cp_en_drive 0 0"]
        else:
            lines += [f"vcp_en cp_en_drive 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {vdd})"]
        lines += ["rcp_en cp_en_drive cp_en 1k"]

        # The reference stays low in the runs that only measure the oscillator.
        lines += ["", "* REFERENCE"]
        if ref_delay is None:
            lines += ["vref ref_drive 0 0"]
        else:
            lines += [f"vref ref_drive 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"]
        lines += ["rref ref_drive ref 50"]

        lines += ["", "* PLL AND LOADS"]
        lines += ["x1 vdd 0 ref pd band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 cp_en vctrl_hold",
                  "+ amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6 amp_ok near",
                  "+ fb_clk out_en ck0 ck90 ck180 ck270 vctrl montail"]
        for pin in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"xload_{pin} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07"]
        lines += ["xload_fb fb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
                  "xload_near near 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24",
                  "xload_ok amp_ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24"]

        # The tank starts from a kick, and the filter's capacitors from the preset vctrl.
        lines += ["", "* PRESET", f".ic v(vctrl)={vctrl:.6f} v(x1.xlf.filter_zero)={vctrl:.6f}"]
        if not self.behavioural:
            # A noiseless divider would stay at its balanced operating point, so it starts 20 mV off it.
            lines += [f".ic v(x1.tankp)={vdd / 2 + 0.2:.4f} v(x1.tankn)={vdd / 2 - 0.2:.4f}",
                      f".ic v(x1.ip)={vdd - 0.23:.4f} v(x1.in)={vdd - 0.25:.4f}"]
        return "\n".join(lines + self.control_block(stop, saves)) + "\n"

    def simulate(self, name, text, saves):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.runs += 1
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|"
                                                            r"Unable to open|no such vector|could not find", line)]
        if done.returncode or bad:
            raise LoopError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
        return measure.read_columns(folder / "waves.data", list(saves))

    def tank_frequency(self, name, band, vctrl):
        if self.behavioural:
            tank = ("x1.tankp", "x1.tankn")
            waves = self.simulate(name, self.deck(band, vctrl, TUNE_STOP, saves=tank), tank)
        else:
            tank = ("tankp", "tankn")
            waves = self.simulate(name, self.oscillator_deck(band, vctrl, TUNE_STOP), tank)
        return tank_frequency(waves, *tank)


def tank_frequency(waves, positive, negative):
    """Frequency of the differential tank voltage over the second half of the run."""
    time, high = waves[positive]
    _, low = waves[negative]
    return measure.frequency(measure.crossings(time, high - low, 0.0, "rise"), time[-1] / 2)


# TUNING

def tune(bench, vmid):
    """Band with the oscillator nearest 3.2 GHz at vmid, then vctrl by secant steps."""
    band, tried = 16, {}
    for attempt in range(6):
        tried[band] = bench.tank_frequency(f"tune_b{band}", band, vmid)
        # Higher codes add capacitance, so frequency falls with the code.
        below = [code for code, f in tried.items() if f < F_TARGET]
        above = [code for code, f in tried.items() if f >= F_TARGET]
        if below and above and min(below) - max(above) == 1:
            break
        if len(tried) == 1:
            step = 27e6
        else:
            codes = sorted(tried)
            step = (tried[codes[0]] - tried[codes[-1]]) / (codes[-1] - codes[0])
        guess = int(round(band + (tried[band] - F_TARGET) / max(step, 1e6)))
        guess = min(31, max(0, guess))
        if guess in tried:
            guess = min(31, max(0, band + (1 if tried[band] > F_TARGET else -1)))
        if guess in tried:
            break
        band = guess
    band = min(tried, key=lambda code: abs(tried[code] - F_TARGET))

    points = [(vmid, tried[band])]
    vctrl = vmid + 0.1
    for attempt in range(5):
        points.append((vctrl, bench.tank_frequency(f"tune_b{band}_v{attempt}", band, vctrl)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - F_TARGET) < 0.1e6:
            break
        if f1 == f0:
            raise LoopError(f"the oscillator does not tune: {f0 / 1e9:.5f} GHz at vctrl {v0:.3f} and {v1:.3f} V")
        vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(bench.vdd - 0.2, max(0.2, vctrl))
    vctrl, found = min(points, key=lambda point: abs(point[1] - F_TARGET))
    kvco = (f1 - f0) / (v1 - v0)
    return band, vctrl, found, kvco, tried


# LOCK

def prerun(bench, band, vctrl, kvco, outputs):
    """Whole deck without reference: the feedback edges that the lock run will repeat, and the oscillator's
    frequency with every block attached. vctrl is corrected where the oscillator alone was tuned off."""
    saves = ("fb_clk", "x1.tankp", "x1.tankn")
    for attempt in range(3):
        waves = bench.simulate(f"prerun{attempt}", bench.deck(band, vctrl, PRE_STOP, saves=saves, outputs=outputs), saves)
        found = tank_frequency(waves, "x1.tankp", "x1.tankn")
        if abs(found - F_TARGET) < TUNE_TOLERANCE or bench.behavioural or attempt == 2:
            break
        vctrl += (F_TARGET - found) / kvco
    time, fb = waves["fb_clk"]
    edges = measure.crossings(time, fb, bench.vdd / 2, "rise")
    late = edges[edges > 3 * T_REF]
    if len(late) == 0:
        raise LoopError(f"the feedback divider gave no edge after {3 * T_REF * 1e9:.0f} ns in the pre-run ({len(edges)} in all)")
    return late[0], vctrl, found


def lock(bench, band, vctrl, kvco, offset=START_OFFSET, length=SETTLE_RUN, saves=("ref", "fb_clk", "vctrl"), outputs=0):
    """The outputs stay gated off while the loop settles, as the control logic holds them until lock."""
    first, vctrl, found = prerun(bench, band, vctrl, kvco, outputs)

    # The reference starts after the first feedback edges and lags them, so that the PFD pairs each reference
    # edge with the feedback edge just before it. Had a reference edge come first, the PFD would pair it with
    # the next feedback edge and start almost a whole period away. The pump is enabled midway between edges.
    enable_at = first - T_REF / 2
    ref_delay = (first + offset - 25e-12) % T_REF + 2 * T_REF
    stop = enable_at + length
    waves = bench.simulate("lock", bench.deck(band, vctrl, stop, ref_delay, enable_at, saves, outputs), saves)

    time, ref = waves["ref"]
    _, fb = waves["fb_clk"]
    ref_edges = measure.crossings(time, ref, bench.vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, bench.vdd / 2, "rise")
    times, errors = measure.phase_errors(ref_edges[ref_edges > enable_at], fb_edges, T_REF)
    if len(errors) < WINDOW + 5:
        raise LoopError(f"only {len(errors)} reference edges were paired with feedback edges")
    return times, errors, enable_at, waves, vctrl, found


def power(bench, band, vctrl, kvco):
    """Supply power with the loop preset in lock and every output enabled and loaded."""
    saves = ("ref", "fb_clk", "vdd#branch")
    times, errors, enable_at, waves, vctrl, found = lock(bench, band, vctrl, kvco, 0.0, POWER_RUN, saves, outputs=1)
    time, current = waves["vdd#branch"]
    window = time >= time[-1] - POWER_WINDOW
    # The source's current is negative while it delivers power.
    average = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"total_mw = {average * bench.vdd * 1e3:.3f}")
    print(f"supply_ma = {average * 1e3:.3f}")
    print(f"phase_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="oscillator and dividers as stand-ins from benches/")
    parser.add_argument("--power", action="store_true", help="measure supply power in lock in place of the lock run")
    args = parser.parse_args(argv)
    try:
        bench = Bench(need("SIGNOFF_DIR"), args.behavioural)
        vmid = bench.vdd / 2
        band, vctrl, found, kvco, tried = tune(bench, vmid)
        print(f"band_code = {band}")
        print(f"vctrl_preset_v = {vctrl:.4f}")
        print(f"preset_freq_ghz = {found / 1e9:.6f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        if args.power:
            power(bench, band, vctrl, kvco)
            print(f"cpu_s = {bench.cpu:.1f}")
            return 0
        times, errors, enable_at, waves, vctrl, found = lock(bench, band, vctrl, kvco)
        print(f"vctrl_start_v = {vctrl:.4f}")
        print(f"start_freq_ghz = {found / 1e9:.6f}")
        settle = measure.settling_time(times, errors, LOCK_LIMIT, enable_at)
        last = errors[-WINDOW:]
        np.savetxt(bench.folder / "phase_error.txt", np.column_stack([times, errors]), header="ref edge (s), fb minus ref (s)")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"start_error_signed_ps = {errors[0] * 1e12:.2f}")
        print(f"phase_error_ps = {np.max(np.abs(last)) * 1e12:.2f}")
        print(f"mean_error_ps = {np.mean(last) * 1e12:.2f}")
        print(f"settle_us = {(settle if settle is not None else times[-1] - enable_at) * 1e6:.4f}")
        print(f"settled = {int(settle is not None)}")
        _, vc = waves["vctrl"]
        print(f"vctrl_final_v = {vc[-1]:.4f}")
        print(f"cpu_s = {bench.cpu:.1f}")
        print(f"runs = {bench.runs}")
    except (LoopError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
