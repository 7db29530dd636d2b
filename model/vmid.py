"""Settling of vctrl to vmid while the hold gate is closed, read from the bias bench's waveform."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

ENDS = ("low", "high")


def settle_time(time, error, limit, start):
    """Time from start after which the magnitude of error stays within limit to the end of the waveform,
    interpolated between the last sample outside and the next one."""
    time, error = np.asarray(time, float), np.abs(np.asarray(error, float))
    if len(time) < 2 or len(time) != len(error):
        raise MeasureError(f"{len(time)} times against {len(error)} errors")
    first = np.searchsorted(time, start)
    if first >= len(time) - 1:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.0f} ns, before the hold closes at {start * 1e9:.0f} ns")
    outside = first + np.nonzero(error[first:] > limit)[0]
    if not len(outside) or outside[0] != first:
        raise MeasureError(f"the error is within {limit * 1e3:.1f} mV when the hold closes, so the copy did not start "
                           "from the end of the window")
    last = outside[-1]
    if last == len(error) - 1:
        raise MeasureError(f"the error is still {error[-1] * 1e3:.1f} mV at {time[-1] * 1e9:.0f} ns, outside {limit * 1e3:.1f} mV")
    e0, e1 = error[last], error[last + 1]
    return float(time[last] + (e0 - limit) / (e0 - e1) * (time[last + 1] - time[last]) - start)


def hold_time(time, hold):
    """The one rising edge of vctrl_hold, at half its final level."""
    edges = measure.crossings(time, hold, 0.5 * float(np.asarray(hold)[-1]), "rise")
    if len(edges) != 1:
        raise MeasureError(f"vctrl_hold rises {len(edges)} times, expected once")
    return float(edges[0])


def vmid_figures(waves, limit):
    """Settling time from each end of the pump window and the worse of the two, in ns, from the hold's edge."""
    start = hold_time(*waves["hold"])
    figures = {}
    for end in ENDS:
        time, vctrl = waves[f"vctrl_{end}"]
        mid_time, vmid = waves[f"vmid_{end}"]
        if not np.array_equal(time, mid_time):
            raise MeasureError(f"vctrl and vmid of the {end} copy are sampled at different times")
        try:
            figures[f"vmid_settle_{end}_ns"] = 1e9 * settle_time(time, vctrl - vmid, limit, start)
        except MeasureError as error:
            raise MeasureError(f"{end} end: {error}") from None
    figures["vmid_settle_ns"] = max(figures[f"vmid_settle_{end}_ns"] for end in ENDS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="bias_vmid.data")
    parser.add_argument("--limit", type=float, default=0.01, help="band around vmid, in volts")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        names = [f"{node}_{end}" for end in ENDS for node in ("vctrl", "vmid")] + ["hold"]
        figures = vmid_figures(measure.read_columns(folder / args.file, names), args.limit)
    except MeasureError as error:
        print(f"vmid measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
