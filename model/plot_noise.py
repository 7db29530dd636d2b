import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_curves(path):
    with open(path) as handle:
        names = [name.strip() for name in handle.readline().lstrip("# ").split(";")[0].split(",")]
    table = np.loadtxt(path, delimiter=",", ndmin=2)
    if table.shape[1] != len(names):
        raise SystemExit(f"{path}: {table.shape[1]} columns against {len(names)} names")
    return {name: table[:, index] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot VCO phase noise by source and the ISF samples of an isf bench run")
    parser.add_argument("run", help="folder of one isf bench run (holds phase_noise_*.csv and isf_samples.csv)")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    tail = read_curves(folder / "phase_noise_tail.csv")
    fallback = read_curves(folder / "phase_noise_fallback.csv")
    samples = np.loadtxt(folder / "isf_samples.csv", delimiter=",", ndmin=2)
    kicked = (folder / "isf_sources.txt").read_text().split()
    if len(kicked) != len(samples):
        raise SystemExit(f"{folder}: {len(samples)} ISF samples against {len(kicked)} source names")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 7.5))
    offset = tail["offset"] / 1e6
    top.semilogx(offset, fallback["total"], "k--", linewidth=1.2, label="fallback, total")
    top.semilogx(offset, tail["total"], "k", linewidth=1.6, label="tail mode, total")
    sources = [name for name in tail if name not in ("offset", "total")]
    for index, name in enumerate(sources):
        top.semilogx(offset, tail[name], linewidth=0.8, color=plt.cm.tab20(index % 20),
                     linestyle="--" if name == "flicker" else "-", label=f"tail mode, {name}")
    top.set_xlabel("offset (MHz)")
    top.set_ylabel("L (dBc/Hz), estimate from the ISF and .noise")
    lowest = min(tail[name].min() for name in sources)
    top.set_ylim(max(lowest, tail["total"].min() - 45) - 5, max(fallback["total"].max(), tail["total"].max()) + 5)
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=6, ncol=3, loc="lower left")

    kicked = np.array(kicked)
    for name, colour in (("tank", "C0"), ("tail_n", "C1"), ("tail_p", "C2"), ("xmn1", "C3"), ("xmp1", "C4")):
        rows = samples[kicked == name]
        if not len(rows):
            continue
        order = np.argsort(rows[:, 0])
        bottom.plot(rows[order, 0], rows[order, 3], color=colour, linewidth=0.9)
        bottom.plot(rows[order, 0], rows[order, 1], "o", color=colour, markersize=3, label=name)
    bottom.set_xlabel("phase (rad, 0 at the rising crossing of outp - outn)")
    bottom.set_ylabel("ISF")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, ncol=5, title="kicks (dots) and complete analytic terms (lines)", title_fontsize=7)
    if args.title:
        top.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
