from dataclasses import dataclass


@dataclass(frozen=True)
class Preset:
    cur: int                        # core-current trim, cur[2:0]
    tail: int                       # tail-bank code, tail[2:0]
    band: int                       # band nearest 3.2 GHz at vmid in the calibrated mode
    fallback: bool = False          # calibration ended in fallback
    search_band: int | None = None  # band nearest 3.2 GHz in fallback at cur 0, where calibration runs


# CALIBRATED CODES
# From the vco bench runs of 2026-12-22 (schematic) after the bias-settling change: ss at 05:51, ff at 05:55, tt at 06:00,
# and ss's tail code from run C3 (.ci/run of commit 9bd3f1f), where calibration at ss took code 0.
PRESETS = {
    "tt": Preset(cur=7, tail=3, band=9, search_band=10),
    "ss": Preset(cur=7, tail=0, band=5, search_band=7),
    "ff": Preset(cur=2, tail=3, band=14, search_band=15),
}


def preset(corner):
    if corner not in PRESETS:
        raise KeyError(f"no preset codes for corner {corner!r}; known: {', '.join(PRESETS)}")
    return PRESETS[corner]
