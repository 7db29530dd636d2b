"""Supply power of the whole PLL in lock, block by block, run as the sign-off bench `power`."""

import sys

import numpy as np

from model import measure
from model.loop import Bench, LoopError, full_lock, mean_supply, need, prerun, tune
from model.loop import F_TARGET, KVCO_GUESS, POWER_RUN, POWER_WINDOW, TUNE_SPAN, VCTRL_LOW
from model.measure import MeasureError
from model.pll import ModelError

TOP = "montail"
METERED = "montail_metered"
KIT_PREFIX = "sky130_fd_pr__"
SUM_TOLERANCE_PCT = 1.0

# Block of each subcircuit that the top instantiates with a vdd pin
GROUPS = {"bias": "bias", "vco": "vco", "amp_cmp": "amp", "quad_div": "quad", "cml2cmos": "conv",
          "tspc_div16": "fb", "tspc_load": "fb", "pfd": "pfd", "charge_pump": "cp", "gated_buf": "gates"}
ORDER = ["bias", "vco", "amp", "quad", "conv", "fb", "pfd", "cp", "gates"]


class PowerError(Exception):
    pass


# METERED TOP

def subckt_body(text, cell):
    """(ports, statements) of `.subckt cell`, continuation lines joined and comments dropped."""
    lines = measure.netlist_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            body = []
            for statement in lines[index + 1:]:
                keyword = statement.split()[0].lower()
                if keyword == ".ends":
                    return words[2:], body
                if keyword == ".subckt":
                    break
                body.append(statement)
            raise PowerError(f"the subcircuit {cell} has no .ends")
    raise PowerError(f"no subcircuit {cell} in the netlist")


def split_instance(words):
    """(name, nodes, cell, parameters) of a subcircuit or kit device instance."""
    parameters = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise PowerError(f"unreadable instance: {' '.join(words)}")
    return words[0], plain[:-1], plain[-1], parameters


def metered_top(text, top=TOP, name=METERED):
    """A copy of the top whose every vdd connection runs through a net of its own, one for each instance, brought
    out as a port. Returns (subcircuit text, {meter net: block}). A kit device on vdd goes in the block `top`."""
    ports, body = subckt_body(text, top)
    if "vdd" not in [port.lower() for port in ports]:
        raise PowerError(f"the subcircuit {top} has no vdd port")
    meters, statements = {}, []
    for statement in body:
        words = statement.split()
        if words[0][0].lower() != "x":
            if "vdd" in [word.lower() for word in words[1:] if "=" not in word]:
                raise PowerError(f"{words[0]} in {top} is on vdd outside any block")
            statements.append(statement)
            continue
        instance, nodes, cell, parameters = split_instance(words)
        if cell.lower().startswith(KIT_PREFIX):
            pins = ["vdd" if node.lower() == "vdd" else "" for node in nodes]
            block = "top"
        else:
            pins = subckt_body(text, cell)[0]
            pins = [pin for pin in pins if "=" not in pin and pin.lower() != "params:"]
            if len(pins) != len(nodes):
                raise PowerError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(pins)} ports")
            block = GROUPS.get(cell.lower())
        on_vdd = [index for index, pin in enumerate(pins) if pin.lower() == "vdd"]
        if on_vdd and block is None:
            raise PowerError(f"{instance} ({cell}) draws from vdd but belongs to no block")
        if any(nodes[index].lower() != "vdd" for index in on_vdd):
            raise PowerError(f"the vdd pin of {instance} is not on vdd")
        if on_vdd:
            net = f"vdd_{instance.lower()}"
            meters[net] = block
            nodes = [net if index in on_vdd else node for index, node in enumerate(nodes)]
        statements.append(" ".join([instance, *nodes, cell, *parameters]))
    if not meters:
        raise PowerError(f"no instance of {top} draws from vdd")
    header = " ".join([".subckt", name, *ports, *meters])
    return "\n".join([header, *statements, f".ends {name}"]), meters


def block_powers(currents, meters, vdd):
    """Power in mW of each block from the mean current of each meter net (A, drawn from vdd)."""
    missing = set(meters) - set(currents)
    if missing:
        raise PowerError(f"no current for {', '.join(sorted(missing))}")
    powers = {}
    for net, block in meters.items():
        powers[block] = powers.get(block, 0.0) + currents[net] * vdd * 1e3
    return powers


def sum_error_pct(total, parts):
    """Sum of the parts less the total, as a share of the total."""
    if total <= 0:
        raise PowerError(f"the supply delivers {total:.4g} mW")
    return (sum(parts.values()) - total) / total * 100


# BENCH

class MeteredBench(Bench):
    """The loop's bench with the metered top in place of the top, and a 0 V source feeding each meter net."""

    def __init__(self, folder, corner=None):
        super().__init__(folder, corner)
        try:
            self.metered, self.meters = metered_top(self.sources)
        except PowerError as error:
            raise LoopError(str(error)) from None
        self.sources += "\n" + self.metered

    def instance(self, name, cell, **nets):
        return super().instance(name, METERED if cell == TOP else cell, **nets)

    def includes(self, title, files):
        return super().includes(title, files) + ["", "* METERED TOP", *self.metered.splitlines()]

    def controls(self, band, extra=None):
        lines = super().controls(band, extra) + ["", "* SUPPLY METERS"]
        return lines + [f"vmeter_{net} vdd {net} 0" for net in self.meters]

    # The tuning starts three runs at once. Each run starts only when it is waited for, so the bench holds one
    # core and leaves the rest of CI's cores to the other benches.
    def start(self, name, text):
        return name, self.folder / name, text

    def finish(self, job):
        name, _, text = job
        return super().finish(super().start(name, text))


def power(bench, band, pre):
    meters = {f"vmeter_{net}#branch": net for net in bench.meters}
    saves = ("ref", "fb_clk", "vdd#branch", *meters)
    times, errors, enable_at, waves = full_lock(bench, band, pre, 0.0, POWER_RUN, saves, outputs=1)
    time, current = waves["vdd#branch"]
    end = time[-1]
    start = end - POWER_WINDOW
    total = mean_supply(time, current, start, end)
    # Each half of the window is two whole reference periods. They differ where the supply has not settled.
    first = mean_supply(time, current, start, end - POWER_WINDOW / 2)
    second = mean_supply(time, current, end - POWER_WINDOW / 2, end)

    # A meter's source takes current in at vdd, so its branch current is positive where the supply's is negative.
    drawn = {net: -mean_supply(*waves[vector], start, end) for vector, net in meters.items()}
    parts = block_powers(drawn, bench.meters, bench.vdd)
    total_mw = total * bench.vdd * 1e3
    error = sum_error_pct(total_mw, parts)
    print(f"total_mw = {total_mw:.3f}")
    print(f"supply_ma = {total * 1e3:.3f}")
    print(f"supply_drift_pct = {(second - first) / total * 100:.3f}")
    for block in ORDER + sorted(set(parts) - set(ORDER)):
        if block in parts:
            print(f"{block}_mw = {parts[block]:.3f}")
    print(f"sum_error_pct = {abs(error):.3f}")
    print(f"phase_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    if abs(error) > SUM_TOLERANCE_PCT:
        raise PowerError(f"the blocks sum to {error:+.2f}% of the total, outside {SUM_TOLERANCE_PCT}%")


def main(argv=None):
    try:
        bench = MeteredBench(need("SIGNOFF_DIR"))
        vmid = bench.vdd / 2
        band, tried = tune(bench, vmid, bench.codes["band"])
        print(f"band_code = {band}")
        print(f"band_freq_ghz = {tried[band] / 1e9:.6f}")
        guess = vmid + (F_TARGET - tried[band]) / KVCO_GUESS
        guess = min(bench.vdd - VCTRL_LOW - TUNE_SPAN, max(VCTRL_LOW + TUNE_SPAN, guess))
        pre = prerun(bench, band, guess, outputs=1)
        print(f"vctrl_preset_v = {pre['vctrl']:.4f}")
        print(f"cpu_tuning_s = {bench.cpu:.1f}")
        power(bench, band, pre)
        print(f"cpu_s = {bench.cpu:.1f}")
    except (LoopError, MeasureError, ModelError, PowerError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
