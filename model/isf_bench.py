import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import isf, measure, presets
from model.isf import IsfError
from model.measure import MeasureError

KICKS = 20                    # phases per source
HALF_KICKS = 4                # tank kicks repeated at half charge
PER_RUN = 50                  # kicks in one transient
CHARGE = 10e-15               # C, under 1% of q_max
SIGMA = 6e-12                 # s, Gaussian kick
FIRST_KICK = 6e-9
SPACING = 0.9e-9
BEFORE = 0.65e-9              # crossings fitted before a kick
AFTER = 0.85e-9               # and after it
STEPS = 50                    # a cycle at F_HIGHEST
F_HIGHEST = 3.36e9            # 5% over the preset band's 3.2 GHz
F_LOWEST = 2.9e9
WAIT = 0.25                   # periods a kick may wait for its phase, on average
OFFSET = 1e6


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff (make sim BENCH=isf)")
    return value


# KICK PLAN

def sources(oscillator):
    """Kick sites: name -> (into, out of, closed-form function, complete function)."""
    table = {"tank": ("tankp", "tankn", isf.tank, isf.tank),
             "tail_n": (oscillator.tail_node("n"), "0", isf.tail_n, isf.tail_n_full),
             "tail_p": (oscillator.tail_node("p"), "0", isf.tail_p, isf.tail_p_full)}
    for name, kind, side, (drain, gate, source, bulk), words in oscillator.pair():
        table[name] = (source, drain, isf.device(kind, side), isf.device(kind, side, full=True))
    return table


def plan(names):
    """Every kick as (source, charge scale, planned phase), dealt into transients of at most PER_RUN kicks."""
    kicks = []
    for slot in range(KICKS):
        phase = 2 * math.pi * ((slot * 7) % KICKS + 0.5) / KICKS
        for name in names:
            kicks.append((name, 1.0, phase))
        if slot < HALF_KICKS:
            kicks.append(("tank", 0.5, phase))
    runs = math.ceil(len(kicks) / PER_RUN)
    return [kicks[index::runs] for index in range(runs)]


def schedule(runs, edges):
    """Kick times from the crossings of the run without kicks. Each kick comes at least SPACING after the
    last one, and the pending kick whose phase comes next goes first, so that little time is spent waiting.
    Returns the runs reordered and their times."""
    ordered, timed = [], []
    period = np.median(np.diff(edges))
    for run in runs:
        pending, order, times, start = list(run), [], [], FIRST_KICK
        while pending:
            now = float(isf.phase_at(edges, [start])[0])
            wait = [(phase - now) % (2 * math.pi) for _, _, phase in pending]
            chosen = int(np.argmin(wait))
            order.append(pending.pop(chosen))
            times.append(start + wait[chosen] / (2 * math.pi) * period)
            start = times[-1] + SPACING
        ordered.append(order)
        timed.append(times)
    return ordered, timed


def trains(run, times, table):
    """Gaussian kick sources of one transient, one a site."""
    by_site = {}
    for (name, scale, phase), time in zip(run, times):
        into, out_of = table[name][:2]
        by_site.setdefault((into, out_of), []).append((time, CHARGE * scale))
    return [(f"kick{number}", into, out_of, pulses, SIGMA) for number, ((into, out_of), pulses) in enumerate(sorted(by_site.items()))]


def edges_of(folder, names=("tankp", "tankn")):
    waves = measure.read_columns(folder / "waves.data", list(names))
    time, positive = waves["tankp"]
    _, negative = waves["tankn"]
    return {"rise": measure.crossings(time, positive - negative, 0.0, "rise"),
            "fall": measure.crossings(time, positive - negative, 0.0, "fall")}


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Impulse sensitivity function by kicks against the analytic model, "
                                                 "and VCO phase noise by source in both modes")
    parser.parse_args(argv)
    runner = None
    try:
        folder = Path(need("SIGNOFF_DIR"))
        header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
        vdd, corner = float(need("SIGNOFF_VDD")), need("SIGNOFF_CORNER")
        codes = presets.preset(corner)
        runner = isf.Runner(folder)
        tail = isf.Oscillator(header, netlist, vdd, "tail", codes.cur, codes.tail, codes.band)
        fallback = isf.Oscillator(header, netlist, vdd, "fallback", codes.cur, codes.tail, codes.band)
        print(f"cur_code = {codes.cur}")
        print(f"tail_code = {codes.tail}")
        print(f"band_code = {codes.band}")

        # RUN WITHOUT KICKS, AND FALLBACK
        table = sources(tail)
        runs = plan(list(table))
        step = 1 / (STEPS * F_HIGHEST)
        # The greedy order waits about a tenth of a period a kick at any frequency from 2.9 to 3.5 GHz.
        stop = FIRST_KICK + max(len(run) for run in runs) * (SPACING + WAIT / F_LOWEST) + AFTER + 0.5e-9
        tail_vectors, fallback_vectors = isf.noise_vectors(tail), isf.noise_vectors(fallback)
        jobs = [("null", tail.transient(stop, step, tail_vectors)),
                ("fallback", fallback.transient(isf.NOISE_RUN, step, fallback_vectors))]
        folders = {name: result[0] for (name, _), result in zip(jobs, runner.many(jobs))}
        waves = measure.read_columns(folders["null"] / "waves.data", tail_vectors)
        swing, edges = isf.measure_swing(tail, waves, isf.BIAS_CYCLES)
        steps_per_cycle = 1 / (swing.f0 * step)
        print(f"steps_per_cycle = {steps_per_cycle:.1f}")
        if steps_per_cycle < STEPS:
            raise BenchError(f"{steps_per_cycle:.1f} steps a cycle at {swing.f0 / 1e9:.4f} GHz, fewer than {STEPS}")
        fallback_waves = measure.read_columns(folders["fallback"] / "waves.data", fallback_vectors)
        fallback_swing, fallback_edges = isf.measure_swing(fallback, fallback_waves, isf.BIAS_CYCLES)
        tail_bias = isf.bias_points(waves, edges, tail_vectors)
        fallback_bias = isf.bias_points(fallback_waves, fallback_edges, fallback_vectors)

        # KICKS AND NOISE
        null = edges_of(folders["null"], tail_vectors)
        runs, times = schedule(runs, null["rise"])
        if max(run_times[-1] for run_times in times) > stop - AFTER - 0.2e-9:
            raise BenchError(f"the kicks run past the end of the run without kicks ({stop * 1e9:.2f} ns)")
        jobs = [(f"kicks{index}", tail.transient(stop, step, ["tankp", "tankn"], trains(run, run_times, table)))
                for index, (run, run_times) in enumerate(zip(runs, times))]
        jobs += isf.noise_decks(tail, swing, tail_bias, "noise_tail")
        jobs += isf.noise_decks(fallback, fallback_swing, fallback_bias, "noise_fallback")
        results = dict(zip([name for name, _ in jobs], runner.many(jobs)))
        folders |= {name: result[0] for name, result in results.items()}

        # The tail capacitances come from the networks' impedance at 2f0 in the noise runs.
        tail_densities = isf.densities_of(tail, results, swing, "noise_tail")
        fallback_densities = isf.densities_of(fallback, results, fallback_swing, "noise_fallback")

        # MEASURED ISF
        sigma = 2 * math.pi * swing.f0 * SIGMA
        samples = {name: [] for name in table}
        full_steps, half_steps = {}, {}
        for index, (run, run_times) in enumerate(zip(runs, times)):
            crossing_times, shifts, rising = isf.crossing_shifts(null, edges_of(folders[f"kicks{index}"]))
            steps, before = isf.kick_steps(crossing_times, shifts, rising, run_times, 3 * SIGMA, BEFORE, AFTER)
            phases = (isf.phase_at(null["rise"], run_times) + before) % (2 * math.pi)
            for (name, scale, planned), shift, phase in zip(run, steps, phases):
                gamma = shift * swing.q_max / (CHARGE * scale)
                closed = float(isf.smeared(table[name][2], swing, phase, sigma))
                complete = float(isf.smeared(table[name][3], swing, phase, sigma))
                if scale == 1.0:
                    samples[name].append((phase, gamma, closed, complete))
                    full_steps[(name, planned)] = shift
                else:
                    half_steps[planned] = shift

        rows = [(name, *sample) for name, group in samples.items() for sample in group]
        np.savetxt(folder / "isf_samples.csv", np.array([row[1:] for row in rows]), delimiter=",",
                   header="phase (rad), measured, closed form, complete form; sources in order: " + " ".join(row[0] for row in rows))
        with open(folder / "isf_sources.txt", "w") as handle:
            handle.write("\n".join(row[0] for row in rows) + "\n")

        errors, closed_errors = {}, {}
        for name, group in samples.items():
            group = np.array(group)
            closed_errors[name] = isf.rms_error_db(group[:, 1], group[:, 2])
            errors[name] = isf.rms_error_db(group[:, 1], group[:, 3])
            print(f"{name}_closed_error_db = {closed_errors[name]:.3f}")
            print(f"{name}_error_db = {errors[name]:.3f}")
            print(f"{name}_rms_measured = {np.sqrt(np.mean(group[:, 1] ** 2)):.4f}")
            print(f"{name}_rms_closed = {np.sqrt(np.mean(group[:, 2] ** 2)):.4f}")
            print(f"{name}_rms_complete = {np.sqrt(np.mean(group[:, 3] ** 2)):.4f}")
        device_names = [name for name in table if name.startswith("x")]
        print(f"tail_closed_error_db = {isf.worst({name: closed_errors[name] for name in ('tail_n', 'tail_p')})[1]:.3f}")
        print(f"device_closed_error_db = {isf.worst({name: closed_errors[name] for name in device_names})[1]:.3f}")
        print(f"tank_error_db = {errors['tank']:.3f}")
        print(f"tail_error_db = {isf.worst({name: errors[name] for name in ('tail_n', 'tail_p')})[1]:.3f}")
        print(f"device_error_db = {isf.worst({name: errors[name] for name in device_names})[1]:.3f}")

        # Halving the charge must halve the step.
        planned = sorted(half_steps)
        half = np.array([half_steps[phase] for phase in planned])
        full = np.array([full_steps[("tank", phase)] for phase in planned])
        print(f"half_kick_step_ratio = {np.sum(half * full) / np.sum(full * full):.4f}")

        # OSCILLATION
        print(f"f0_ghz = {swing.f0 / 1e9:.5f}")
        print(f"a1_v = {swing.a1:.4f}")
        print(f"a2n_v = {swing.a2n:.4f}")
        print(f"a2p_v = {swing.a2p:.4f}")
        print(f"delta_n_deg = {math.degrees(swing.delta_n):.1f}")
        print(f"delta_p_deg = {math.degrees(swing.delta_p):.1f}")
        print(f"denominator = {swing.denominator:.5f}")
        print(f"c1_pf = {swing.c1 * 1e12:.4f}")
        print(f"c2n_pf = {swing.c2n * 1e12:.4f}")
        print(f"c2p_pf = {swing.c2p * 1e12:.4f}")
        print(f"tank_cm_v = {swing.vcm:.4f}")
        print(f"ns_mean_v = {swing.vn:.4f}")
        print(f"ps_mean_v = {swing.vp:.4f}")

        # PHASE NOISE
        at = int(np.argmin(np.abs(isf.OFFSETS - OFFSET)))
        level, power, fom = {}, {}, {}
        for mode, oscillator, mode_swing, bias, densities, mode_waves, mode_edges in (
                ("tail", tail, swing, tail_bias, tail_densities, waves, edges),
                ("fallback", fallback, fallback_swing, fallback_bias, fallback_densities, fallback_waves, fallback_edges)):
            total, by_source = isf.phase_noise(oscillator, mode_swing, bias, densities)
            level[mode] = total[at]
            np.savetxt(folder / f"phase_noise_{mode}.csv", np.column_stack([isf.OFFSETS, total] + list(by_source.values())),
                       delimiter=",", header="offset, total, " + ", ".join(by_source) + "; offset in Hz, the rest in dBc/Hz")
            for name, curve in sorted(by_source.items(), key=lambda item: -item[1][at]):
                print(f"pn_{mode}_{name}_1mhz_dbc = {curve[at]:.2f}")
            for name, curve in isf.flicker_parts(oscillator, mode_swing, bias, densities).items():
                print(f"pn_{mode}_flicker_{name}_1mhz_dbc = {curve[at]:.2f}")
            white = isf.power_sum_db([curve for name, curve in by_source.items() if name != "flicker"])
            print(f"pn_{mode}_corner_khz = {isf.crossover(isf.OFFSETS, by_source['flicker'], white) / 1e3:.2f}")
            power[mode] = isf.supply_power(mode_waves, mode_edges, vdd)
            fom[mode] = isf.figure_of_merit(total[at], mode_swing.f0, isf.OFFSETS[at], power[mode])
            print(f"{mode}_a1_v = {mode_swing.a1:.4f}")
            print(f"{mode}_f0_ghz = {mode_swing.f0 / 1e9:.5f}")
            print(f"{mode}_core_current_ma = {power[mode] / vdd * 1e3:.4f}")
            print(f"{mode}_mirror_current_ma = {abs(densities.supply_current) * 1e3:.4f}")
            if abs(densities.supply_current) > power[mode] / vdd:
                raise BenchError(f"the tail source's own deck carries {abs(densities.supply_current) * 1e3:.3f} mA, "
                                 f"more than the VCO draws ({power[mode] / vdd * 1e3:.3f} mA)")

        # Device noise corners, averaged over the cycle, in tail mode.
        for kind, label in (("n", "nmos"), ("p", "pmos")):
            spectra = [tail_densities.devices[name] for name, device_kind, *_ in tail.pair() if device_kind == kind]
            print(f"{label}_flicker_corner_khz = {isf.flicker_corner(spectra) / 1e3:.1f}")
        for group, spectrum in tail_densities.supply.items():
            print(f"{group}_flicker_corner_khz = {isf.flicker_corner([spectrum]) / 1e3:.1f}")

        print(f"pn_tail_1mhz_dbc = {level['tail']:.2f}")
        print(f"pn_fallback_1mhz_dbc = {level['fallback']:.2f}")
        print(f"tail_benefit_db = {level['fallback'] - level['tail']:.2f}")

        # FIGURE OF MERIT
        quality = isf.tank_quality(swing, tail_densities)
        limit = isf.fom_limit(quality, tail_densities.temperature)
        print(f"core_power_mw = {power['tail'] * 1e3:.3f}")
        print(f"fallback_core_power_mw = {power['fallback'] * 1e3:.3f}")
        print(f"tank_q = {quality:.3f}")
        print(f"fom_dbc_hz = {fom['tail']:.2f}")
        print(f"fom_fallback_dbc_hz = {fom['fallback']:.2f}")
        print(f"fom_limit_dbc_hz = {limit:.2f}")
        print(f"enf_db = {limit - fom['tail']:.2f}")
        for mode, value in fom.items():
            if value > limit:
                raise BenchError(f"the figure of merit in {mode} mode, {value:.2f} dBc/Hz, is above the tank's limit of "
                                 f"{limit:.2f} dBc/Hz, so the estimate misses noise")
        print(f"runs = {runner.runs}")
        print(f"cpu_s = {runner.cpu:.1f}")
    except (BenchError, IsfError, MeasureError, KeyError) as error:
        if runner is not None:
            print(f"cpu_s = {runner.cpu:.1f}")
        print(f"isf bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
