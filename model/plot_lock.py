"""Plot the lock transient of a loop bench run: phase error per reference cycle and vctrl."""

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one loop bench run (holds phase_error.txt and lock/waves.data)")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    edges, errors = np.loadtxt(folder / "phase_error.txt", unpack=True)
    waves = measure.read_columns(folder / "lock" / "waves.data", ["ref", "fb_clk", "vctrl"])
    time, vctrl = waves["vctrl"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(edges * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.4)
    bottom.plot(time * 1e6, vctrl, linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.4)
    if args.title:
        top.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
