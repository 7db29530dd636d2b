"""Plot a loop bench run: the settling run's phase error and vctrl, and the transistor phase-step runs."""

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import measure

T_REF = 10e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one loop bench run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    edges, errors = np.loadtxt(folder / "phase_error.txt", unpack=True)
    settling = folder / "settling" / "waves.data"
    if not settling.is_file():
        settling = folder / "lock" / "waves.data"
    waves = measure.read_columns(settling, ["ref", "fb_clk", "vctrl"])
    time, vctrl = waves["vctrl"]
    steps = {name: folder / f"{name}_error.txt" for name in ("step_plus", "step_minus")}
    steps = {name: path for name, path in steps.items() if path.is_file()}

    columns = 2 if steps else 1
    figure, axes = plt.subplots(2, columns, figsize=(5.5 * columns, 5), squeeze=False)
    top, bottom = axes[0][0], axes[1][0]
    top.plot(edges * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title("settling run", fontsize=9)
    top.grid(True, alpha=0.4)
    bottom.plot(time * 1e6, vctrl, linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.4)
    top.sharex(bottom)

    if steps:
        right = axes[0][1]
        for name, path in steps.items():
            step_edges, step_errors = np.loadtxt(path, unpack=True)
            right.plot(np.arange(len(step_errors)), step_errors * 1e12, ".-", markersize=3, label=name.replace("_", " "))
        model = folder / "model_step.txt"
        if model.is_file():
            measured, modelled = np.loadtxt(model, unpack=True)
            right.plot(np.arange(len(modelled)), modelled * 1e12, "k--", linewidth=0.8, label="model")
            right.plot(np.arange(len(measured)), measured * 1e12, "k:", linewidth=0.8, label="half the difference of the runs")
        right.set_ylabel("fb - ref (ps)")
        right.set_xlabel("reference cycle")
        right.set_title("transistor runs started in lock", fontsize=9)
        right.legend(fontsize=7)
        right.grid(True, alpha=0.4)
        axes[1][1].axis("off")
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
