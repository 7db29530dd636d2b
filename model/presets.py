from dataclasses import dataclass


@dataclass(frozen=True)
class Preset:
    cur: int                        # core-current trim, cur[2:0]
    tail: int                       # tail-bank code, tail[2:0]
    band: int                       # band nearest 3.2 GHz at vmid in the calibrated mode
    fallback: bool = False          # calibration ended in fallback
    search_band: int | None = None  # band nearest 3.2 GHz in fallback at cur 0, where calibration runs


# CALIBRATED CODES
# From the vco bench runs N1T, N1S and N1F of 2026-12-24 (schematic with the extracted divider, band bank with native
# followers), which calibrate on the comparator's measured trips with its top level at code 97.
PRESETS = {
    "tt": Preset(cur=4, tail=3, band=9, search_band=9),
    "ss": Preset(cur=7, tail=3, band=5, search_band=6),
    "ff": Preset(cur=0, tail=3, band=15, search_band=14),
}


def preset(corner):
    if corner not in PRESETS:
        raise KeyError(f"no preset codes for corner {corner!r}; known: {', '.join(PRESETS)}")
    return PRESETS[corner]
