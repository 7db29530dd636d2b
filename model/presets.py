from dataclasses import dataclass


@dataclass(frozen=True)
class Preset:
    cur: int                        # core-current trim, cur[2:0]
    tail: int                       # tail-bank code, tail[2:0]
    band: int                       # band nearest 3.2 GHz at vmid in the calibrated mode
    fallback: bool = False          # calibration ended in fallback
    search_band: int | None = None  # band nearest 3.2 GHz in fallback at cur 0, where calibration runs


# CALIBRATED CODES
# From the vco bench runs K4S, K4F and K4T of 2026-12-23 (schematic, four-slice varactor of commit 0945648), which
# calibrate on the comparator's measured trips with its top level at code 97.
PRESETS = {
    "tt": Preset(cur=6, tail=3, band=10, search_band=10),
    "ss": Preset(cur=7, tail=3, band=5, search_band=6),
    "ff": Preset(cur=1, tail=3, band=15, search_band=14),
}


def preset(corner):
    if corner not in PRESETS:
        raise KeyError(f"no preset codes for corner {corner!r}; known: {', '.join(PRESETS)}")
    return PRESETS[corner]
