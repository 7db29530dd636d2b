import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot(record, output, title=""):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.5), sharey=True)
    low, high = 0.35, record["vdd"] - 0.35
    for axis, mode in zip(axes, ("tail", "fallback")):
        bands = record["bands"][mode]
        for band, (f_low, f_high) in enumerate(zip(bands["low"], bands["high"])):
            axis.plot([low, high], [f_low / 1e9, f_high / 1e9], color="tab:blue" if band % 2 else "tab:orange", linewidth=0.9)
        axis.axhspan(3.12, 3.28, color="0.85", zorder=0)
        axis.set_title(f"{mode}, {record['corner']}: bands 0 (top) to 31, fit and checked pairs", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    vctrl, frequency = zip(*record["kvco_curve"])
    mode = "fallback" if record["tail"] is None else "tail"
    axes[0 if mode == "tail" else 1].plot(vctrl, [f / 1e9 for f in frequency], "k.", label=f"band {record['kvco_band']}, simulated")
    axes[0 if mode == "tail" else 1].legend(loc="upper left", fontsize=8)
    axes[0].set_ylabel("frequency (GHz)")
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of the vco bench in both modes")
    parser.add_argument("record", help="vco.json from a vco bench run")
    parser.add_argument("output", nargs="?", default="doc/plots/tuning_tt.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    path = Path(args.record)
    if not path.is_file():
        print(f"{path} is missing; run the vco bench first", file=sys.stderr)
        return 1
    plot(json.loads(path.read_text()), args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
