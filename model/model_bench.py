"""Sampled loop model fitted to this corner's block measurements, run as the sign-off bench `model`."""

import math
import os
import sys
from pathlib import Path

from model import blocks, comparator, isf, logic_bench, pll, presets
from model.blocks import BlockError
from model.measure import MeasureError
from model.pll import ModelError


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def preset_codes(corner):
    """Tail and cur codes that calibration gives at this corner, from the VCO's presets."""
    try:
        found = presets.preset(corner)
    except KeyError as error:
        raise BenchError(str(error)) from None
    return found.tail, found.cur


# FIT

def measure_corner(workdir, header, netlist, vdd, corner_name):
    """Every block measurement the model needs, in order, with its CPU seconds. Returns (Corner, details, cpu_s)."""
    tail, cur = preset_codes(corner_name)
    cpu, details = {}, {"tail_code": tail, "cur_code": cur}

    (_, _, vmid), cpu["pump_dc"] = blocks.pump_currents(workdir, header, netlist, vdd, vdd / 2)
    tables, cpu["bands"] = blocks.band_tables(workdir, header, netlist, vdd, tail, cur, vmid)
    band = tables["lock_band"]
    (kvco, lock, delay), cpu["kvco"] = blocks.kvco(workdir, header, netlist, vdd, band, tables["tail"][band], vmid, tail, cur)
    pulses, cpu["pump_pulses"] = blocks.pump_pulses(workdir, header, netlist, vdd, lock)
    icp = (pulses["icp_up"] + pulses["icp_dn"]) / 2
    loop_filter, cpu["vctrl_ac"] = blocks.filter_values(workdir, header, netlist, vdd, band, tail, cur, lock, icp, kvco)
    leak, cpu["leakage"] = blocks.hold_leakage(workdir, header, netlist, vdd, band, tail, cur, lock)
    if delay is None:
        (delay, _), cpu["divider"] = blocks.divider_delay(workdir, header, netlist, vdd, band, lock, tail, cur)

    amplitudes, cpu["amplitude"] = blocks.amplitude_tables(workdir, header, netlist, vdd, tables["check_band"], vmid, tail,
                                                           cur, tables["check_amplitude"])

    corner = pll.Corner(name=corner_name, vdd=vdd, vmid=vmid, icp_up=pulses["icp_up"], icp_dn=pulses["icp_dn"],
                        r=loop_filter["r"], c1=loop_filter["c1"], c2=loop_filter["c2_filter"] + loop_filter["c_pump"], kvco=kvco,
                        t_reset=pulses["t_reset"], div_delay=delay, bands_tail=tables["tail"], bands_fallback=tables["fallback"],
                        amp_fallback=amplitudes["fallback"], amp_tail=amplitudes["tail"], cmp_levels=comparator.levels(vdd),
                        stress_level_code=comparator.STRESS_CODE, c_var_fast=loop_filter["c_var_fast"],
                        c_var_branch=loop_filter["c_var_branch"], r_var_branch=loop_filter["r_var_branch"], i_hold_leak=leak)
    details |= {"band": band, "lock_vctrl": lock, "tables": tables, "pulses": pulses, "filter": loop_filter,
                "amplitudes": amplitudes}
    return corner, details, cpu


def measure_window(workdir, header, netlist, vdd, corner, details):
    """KVCO and vctrl's load at each lock point that calibration allows, at the lock band, and the Corner fields
    that change there. Returns ([(vctrl, changes)], cpu_s)."""
    band, tail, cur = details["band"], details["tail_code"], details["cur_code"]
    slopes, cpu = blocks.kvco_window(workdir, header, netlist, vdd, band, corner.vmid, tail, cur)
    runner = blocks.Runner(workdir, header, netlist, vdd)
    points = []
    for index, (vctrl, kvco) in enumerate(slopes):
        at_hz = corner.icp * corner.r * kvco / (2 * math.pi * corner.n)
        load = blocks.vctrl_load(runner, f"_window_{index}", band, tail, cur, False, vctrl, at_hz)
        points.append((vctrl, {"kvco": kvco, "c2": details["filter"]["c2_filter"] + load["c_pump"],
                               "c_var_fast": load["c_var_fast"], "c_var_branch": load["c_var_branch"],
                               "r_var_branch": load["r_var_branch"]}))
    return points, cpu + runner.cpu


# FIGURES

def main():
    try:
        folder = Path(need("SIGNOFF_DIR"))
        header, netlist = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
        vdd, corner_name = float(need("SIGNOFF_VDD")), need("SIGNOFF_CORNER")
        temperature = float(need("SIGNOFF_TEMP"))

        corner, details, cpu = measure_corner(folder, header, netlist, vdd, corner_name)
        corner.to_json(folder / "corner.json")
        bandwidth, peaking = pll.closed_loop(corner)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"peaking_db = {peaking:.4f}")
        print(f"icp_up_ua = {corner.icp_up * 1e6:.3f}")
        print(f"icp_dn_ua = {corner.icp_dn * 1e6:.3f}")
        print(f"r_kohm = {corner.r / 1e3:.3f}")
        print(f"c1_pf = {corner.c1 * 1e12:.3f}")
        print(f"c2_pf = {pll.c2_at(corner, pll.crossover(corner)) * 1e12:.4f}")
        print(f"c2_filter_pf = {details['filter']['c2_filter'] * 1e12:.4f}")
        print(f"c_pump_pf = {details['filter']['c_pump'] * 1e12:.4f}")
        print(f"c_var_fast_pf = {corner.c_var_fast * 1e12:.4f}")
        print(f"c_var_branch_pf = {corner.c_var_branch * 1e12:.4f}")
        print(f"r_var_branch_kohm = {corner.r_var_branch / 1e3:.2f}")
        print(f"vctrl_load_fit_error_pct = {details['filter']['branch_fit_error'] * 100:.3f}")
        print(f"kvco_mhz_per_v = {corner.kvco / 1e6:.3f}")
        print(f"t_reset_ps = {corner.t_reset * 1e12:.2f}")
        print(f"hold_leak_na = {corner.i_hold_leak * 1e9:.4f}")
        print(f"div_delay_ps = {corner.div_delay * 1e12:.2f}")
        print(f"fc_mhz = {pll.crossover(corner) / 1e6:.4f}")
        print(f"third_pole_ratio = {pll.third_pole_ratio(corner):.3f}")
        print(f"cur_code = {details['cur_code']}")
        print(f"tail_code = {details['tail_code']}")
        print(f"band_code = {details['band']}")
        print(f"lock_vctrl_v = {details['lock_vctrl']:.4f}")
        print(f"vmid_v = {corner.vmid:.4f}")
        print(f"band_fit_error_tail_pct = {details['tables']['fit_error_tail'] * 100:.3f}")
        print(f"band_fit_error_fallback_pct = {details['tables']['fit_error_fallback'] * 100:.3f}")
        print(f"pump_offset_fc = {details['pulses']['offset_charge'] * 1e15:.3f}")
        print(f"amp_tail_v = {details['tables']['check_amplitude']['tail']:.4f}")
        print(f"amp_fallback_v = {details['tables']['check_amplitude']['fallback']:.4f}")
        print(f"tail_gain_best_pct = {(max(details['amplitudes']['tail_gain']) - 1) * 100:.3f}")
        sys.stdout.flush()

        points, cpu["window"] = measure_window(folder, header, netlist, vdd, corner, details)
        results = pll.lock_window(corner, [changes for _, changes in points])
        for index, ((vctrl, changes), (bandwidth, peaking)) in enumerate(zip(points, results)):
            print(f"window_{index}_vctrl_v = {vctrl:.4f}")
            print(f"window_{index}_kvco_mhz_per_v = {changes['kvco'] / 1e6:.3f}")
            print(f"window_{index}_c_var_fast_pf = {changes['c_var_fast'] * 1e12:.4f}")
            print(f"window_{index}_bandwidth_mhz = {bandwidth / 1e6:.4f}")
            print(f"window_{index}_peaking_db = {peaking:.4f}")
        low, high, worst = pll.window_extremes(results)
        print(f"bandwidth_low_mhz = {low / 1e6:.4f}")
        print(f"bandwidth_high_mhz = {high / 1e6:.4f}")
        print(f"peaking_window_db = {worst:.4f}")
        print("# lock window: vctrl from vmid - 0.35 V to vmid + 0.35 V at the lock band, KVCO from the oscillator "
              "50 mV either side of each point")
        sys.stdout.flush()

        pump_density, cpu["pump_noise"] = blocks.pump_noise_density(folder, header, netlist, vdd, details["lock_vctrl"])
        for mode in ("tail", "fallback"):
            offsets, l_dbc_hz, _, cpu[f"noise_{mode}"] = isf.vco_phase_noise(
                folder, header, netlist, vdd, mode, details["cur_code"], details["tail_code"], details["band"])
            parts = pll.jitter(corner, offsets, l_dbc_hz, temperature, pump_density)
            for name, value in parts.items():
                print(f"jitter_{mode}_{name}_ps = {value * 1e12:.4f}")
            print(f"jitter_{mode}_ps = {math.sqrt(sum(value ** 2 for value in parts.values())) * 1e12:.4f}")
            sys.stdout.flush()

        before = logic_bench.children_cpu()
        cases = logic_bench.run_model_cases(folder / "corner.json", folder / "logic")
        cpu["logic"] = logic_bench.children_cpu() - before
        print(f"coldstart_us = {cases['coldstart_us']:.3f}")
        print(f"relock_us = {cases['relock_us']:.3f}")
        print(f"relock_late_us = {cases['relock_late_us']:.3f}")
        print(f"relock_band_shift = {cases['relock_band_shift']}")
        print(f"logic_failures = {cases['failures']}")
        for name, seconds in cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_s = {sum(cpu.values()):.1f}")
    except (BenchError, BlockError, ModelError, MeasureError, logic_bench.LogicBenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
