"""model_error_pct of a loop bench folder recomputed over the first N compared edges of its step runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import loop
from model.measure import MeasureError
from model.pll import Corner, ModelError, phase_step_response

LENGTHS = (12, 15, 18, 20, 25)


def read_errors(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable errors ({error})") from None
    if rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: expected two finite columns, got {rows.shape}")
    return rows[:, 1]


def gaps_by_length(plus, minus, modelled, lengths=LENGTHS):
    """model_error_pct over the first n edges for each n in lengths, and the edge of the largest gap.
    modelled is the model's response to a unit step over at least max(lengths) edges."""
    longest = max(lengths)
    measured, size = loop.step_response(loop.half_difference(plus, minus, longest), longest)
    modelled = np.asarray(modelled, float)
    if len(modelled) < longest:
        raise MeasureError(f"the model gives {len(modelled)} edges, {longest} needed")
    result = {}
    for length in lengths:
        gaps = np.abs(measured[:length] - modelled[:length])
        result[length] = (loop.model_gap(measured[:length], modelled[:length], 1.0), int(np.argmax(gaps)))
    return result, size


def folder_gaps(folder, lengths=LENGTHS):
    folder = Path(folder)
    plus = read_errors(folder / "step_plus_error.txt")
    minus = read_errors(folder / "step_minus_error.txt")
    corner = Corner.from_json(folder / "corner.json")
    _, size = loop.step_response(loop.half_difference(plus, minus, max(lengths)), max(lengths))
    modelled = phase_step_response(corner, size, max(lengths)) / size
    return gaps_by_length(plus, minus, modelled, lengths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="loop bench folders (build/signoff/.../spec/loop/CORNER)")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            result, size = folder_gaps(folder)
            cells = "  ".join(f"{length}: {gap:.2f}% (edge {edge})" for length, (gap, edge) in result.items())
            print(f"{folder}  step {size * 1e12:.2f} ps  {cells}")
    except (MeasureError, ModelError) as error:
        print(f"step length: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
