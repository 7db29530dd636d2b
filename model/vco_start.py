"""VCO start from one kick at the bands around 3.2 GHz, read against the comparator's level 0.

Each setting is a fresh start of the transistor VCO with its loads (the vco bench's deck): in tail mode at the
corner's calibrated codes, in fallback at cur 0 (where the band search and the comparator check run), and band 16 in
fallback at cur 0 (where step 1 starts the VCO). The settled amplitude of each is compared with the trip of
amp_level code 0, measured on the transistor comparator at the same supply and temperature, at the tank common mode
of the start at the calibrated codes and band, as the vco bench measures its trips.
"""

import argparse
import resource
import sys

import numpy as np

from model import comparator, measure, presets
from model.measure import MeasureError
from model.vco_bench import (CHECK_LENGTH, FIRST_LENGTH, LONGEST, READ_WINDOW, Bench, Comparator, Setting, VcoError,
                             cycle_amplitudes, need, rising_edges, settle_time)

# The calibrated band at the corner's temperature, two below it and four above: cooling from 105 to -40 C raises
# the frequency at held codes by up to 59 MHz at ss, about two bands (doc/vco.md, drift at held codes), so the band
# nearest 3.2 GHz there lies up to three above; the range adds one band or more either side for the lock window.
BANDS_BELOW = 2
BANDS_ABOVE = 4
START_BAND = 16                # step 1 starts the VCO here, in fallback at cur 0


class Undecided(Exception):
    """A start whose amplitude still rises, or still falls from above the level it is judged against."""


def read_start(time, difference, stop, window=READ_WINDOW):
    """Amplitude of a start over the last window before stop. Returns {"amp", "f", "settled", "rising"}: f is None
    when the tank makes fewer than four cycles after the kick or has stopped before the last window; rising says
    the amplitude of the last window is over that of the window before it. A start that is not rising settles at
    or below the amplitude read."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.size < 2 or time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise MeasureError("the start's waveform is empty, uneven or not finite")
    if time[-1] < stop - window / 10:
        raise MeasureError(f"the start's waveform ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    last = (time >= stop - window) & (time <= stop)
    before = (time >= stop - 2 * window) & (time < stop - window)
    if not last.any() or not before.any():
        raise MeasureError("the start is shorter than two read windows")
    try:
        mids, amplitudes = cycle_amplitudes(time, difference, 0.0, stop)
    except MeasureError:
        # No oscillation after the kick: the swing that is left is read as half its peak to peak.
        swing = lambda inside: (np.max(difference[inside]) - np.min(difference[inside])) / 2
        now, earlier = swing(last), swing(before)
        return {"amp": float(now), "f": None, "settled": False, "rising": bool(now > earlier)}
    recent = mids >= stop - window
    earlier = (mids >= stop - 2 * window) & (mids < stop - window)
    if not recent.any() or not earlier.any():
        # The cycles stopped before the end, so the tank has died down.
        now = float((np.max(difference[last]) - np.min(difference[last])) / 2)
        return {"amp": now, "f": None, "settled": False, "rising": False}
    amp = float(np.mean(amplitudes[recent]))
    settled = settle_time(mids, amplitudes, 0.0) <= stop - window
    edges = rising_edges(time, difference, stop - window, stop)
    return {"amp": amp, "f": measure.frequency(edges), "settled": bool(settled),
            "rising": bool(amp > float(np.mean(amplitudes[earlier])))}


def decided(result, trip):
    """True when the start can be judged: settled, or not rising while already under the trip."""
    return result["settled"] or (not result["rising"] and result["amp"] < trip)


def least(results):
    """The start with the least amplitude, first of equals."""
    if not results:
        raise MeasureError("no start to judge")
    return min(results, key=lambda result: result["amp"])


def settings_of(preset, vdd):
    vmid = vdd / 2
    bands = [band for band in range(preset.band - BANDS_BELOW, preset.band + BANDS_ABOVE + 1) if 0 <= band <= 31]
    bands.sort(key=lambda band: band != preset.band)  # the calibrated band first: its common mode sets the trip
    chosen = [Setting(band, preset.cur, preset.tail, preset.fallback, vmid) for band in bands]
    chosen += [Setting(band, 0, 4, True, vmid) for band in bands]
    if START_BAND not in bands:
        chosen.append(Setting(START_BAND, 0, 4, True, vmid))
    return chosen


def start(bench, setting, length):
    """One start from the kick, held for length. Returns the read of its last window and its common mode."""
    saves, names = ["v(tankp)", "v(tankn)"], ["tankp", "tankn"]
    folder = bench.folder / f"start_{setting.name()}_{length * 1e9:.0f}ns"
    waves = bench.run_deck(folder, bench.deck([(setting, length)], saves, bench.vdd, None), names, 1)
    time, positive = waves["tankp"]
    negative = waves["tankn"][1]
    result = read_start(time, positive - negative, length)
    last = time >= length - READ_WINDOW
    result.update(setting=setting, length=length, common=float(np.mean((positive[last] + negative[last]) / 2)))
    return result


def label(setting):
    mode = f"fb{setting.cur}" if setting.fallback else f"t{setting.tail}c{setting.cur}"
    return f"b{setting.band}_{mode}"


def main(argv=None):
    argparse.ArgumentParser(description="VCO start at the bands around 3.2 GHz against the comparator's level 0").parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        bench = Bench(need("SIGNOFF_DIR"))
        try:
            preset = presets.preset(bench.corner)
        except KeyError as error:
            raise VcoError(str(error)) from None
        chosen = settings_of(preset, bench.vdd)
        lengths = {index: CHECK_LENGTH if setting.fallback else FIRST_LENGTH for index, setting in enumerate(chosen)}
        results, trips = {}, Comparator(bench, bench.vdd, tag="trips")
        while True:
            fresh = [index for index in lengths if index not in results]
            jobs = [(start, (bench, chosen[index], lengths[index])) for index in fresh]
            results.update(zip(fresh, bench.parallel(jobs)))
            trip = trips.need([0], results[0]["common"])[0]
            late = [index for index, result in results.items() if not decided(result, trip)]
            if not late:
                break
            for index in late:
                if lengths[index] >= LONGEST:
                    raise Undecided(f"{chosen[index].name()}: amplitude {results[index]['amp']:.3f} V still "
                                    f"{'rising' if results[index]['rising'] else 'falling'} after {LONGEST * 1e9:.0f} ns")
                lengths[index] = min(LONGEST, 2 * lengths[index])
                del results[index]
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (VcoError, MeasureError, Undecided, comparator.LevelError) as error:
        print(f"vco_start bench failed: {error}", file=sys.stderr)
        return 1

    ordered = [results[index] for index in sorted(results)]
    for result in ordered:
        name = label(result["setting"])
        print(f"amp_{name}_v = {result['amp']:.4f}")
        if result["f"] is not None and result["settled"]:
            print(f"f_{name}_ghz = {result['f'] / 1e9:.4f}")
        print(f"settled_{name} = {int(result['settled'])}")
    running = [result["f"] for result in ordered if result["settled"] and not result["setting"].fallback]
    if running:
        print(f"tail_mode_fmin_ghz = {min(running) / 1e9:.4f}")
        print(f"tail_mode_fmax_ghz = {max(running) / 1e9:.4f}")
    worst = least(ordered)
    print(f"trip0_v = {trip:.4f}")
    print(f"trip_common_v = {trips.common:.3f}")
    commons = [result["common"] for result in ordered]
    print(f"least_common_v = {min(commons):.3f}")
    print(f"greatest_common_v = {max(commons):.3f}")
    print(f"least_amp_v = {worst['amp']:.4f}")
    print(f"least_setting: {label(worst['setting'])}")
    print(f"start_margin_v = {worst['amp'] - trip:.4f}")
    print(f"starts_below_level0 = {sum(result['amp'] < trip for result in ordered)}")
    print(f"starts = {len(ordered)}")
    print(f"reruns_without_klu = {bench.reruns}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
