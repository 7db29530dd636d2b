"""Narrowest output pulse of a gated clock, as a share of the clock period, read from the gate bench's waveform."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError


def narrowest_pulse(time, out, clock, level, release):
    """(narrowest high or low pulse over the clock period, edges, edges before release). Pulses are the
    intervals between consecutive crossings of out, either way."""
    period = 1 / measure.frequency(measure.crossings(time, clock, level, "rise"))
    edges = np.sort(np.concatenate([measure.crossings(time, out, level, "rise"), measure.crossings(time, out, level, "fall")]))
    early = int(np.sum(edges < release))
    if len(edges) < 2:
        return 0.0, len(edges), early
    return float(np.min(np.diff(edges)) / period), len(edges), early


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--release", type=float, required=True, help="time at which pd falls, in seconds")
    parser.add_argument("--file", default="gate.data")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = measure.read_columns(folder / args.file, ["out", "clk"])
        time, out = waves["out"]
        _, clock = waves["clk"]
        share, edges, early = narrowest_pulse(time, out, clock, vdd / 2, args.release)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"gate measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_pct = {100 * share:.3f}")
    print(f"edges = {edges}")
    print(f"pd_edges = {early}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
