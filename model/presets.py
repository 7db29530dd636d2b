from dataclasses import dataclass


@dataclass(frozen=True)
class Preset:
    cur: int                        # core-current trim, cur[2:0]
    tail: int                       # tail-bank code, tail[2:0]
    band: int                       # band nearest 3.2 GHz at vmid in the calibrated mode
    fallback: bool = False          # calibration ended in fallback
    search_band: int | None = None  # band nearest 3.2 GHz in fallback at cur 0, where calibration runs


# CALIBRATED CODES
# From the vco bench runs of 2026-12-22 (schematic) with the recentred tail banks and the 28-unit mirror base,
# which calibrate on the comparator's measured trips: tt and ss from runs V4T and V4S, ff from run V3F.
PRESETS = {
    "tt": Preset(cur=7, tail=3, band=10, search_band=11),
    "ss": Preset(cur=7, tail=3, band=5, search_band=6),
    "ff": Preset(cur=1, tail=3, band=16, search_band=14),
}


def preset(corner):
    if corner not in PRESETS:
        raise KeyError(f"no preset codes for corner {corner!r}; known: {', '.join(PRESETS)}")
    return PRESETS[corner]
