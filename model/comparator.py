"""Threshold levels of the amplitude comparator, from the design equations of its DAC."""

import math

VDD_NOMINAL = 1.8
AMPLITUDE_TYPICAL = 1.55       # V diff peak, tuned tail mode at tt
LEVELS = 128
FINE_CODES = 8
FINE_STEP = 0.0027             # of the typical amplitude

# The lowest two coarse taps are far apart and the rest are eight fine steps apart, so the fine step
# stays under 0.3% where the fallback amplitude can lie and the table still rises with every code.
COARSE = (0.60, 0.76) + tuple(0.91 + FINE_CODES * FINE_STEP * k for k in range(14))

FINE_STEP_CODES = 1
STRESS_CODE = 97               # trips at 1.812 V at ss, 1.89 V and -40 C, under the 1.827 V stress point there


class LevelError(ValueError):
    pass


def fraction(code):
    """Level of one amp_level code as a share of the typical amplitude at the nominal supply."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < LEVELS:
        raise LevelError(f"amp_level code must be an integer from 0 to {LEVELS - 1}, not {code!r}")
    return COARSE[code // FINE_CODES] + FINE_STEP * (code % FINE_CODES)


def levels(vdd):
    """Trip amplitude (V diff peak) of every amp_level code. The string current is vdd/4 over a
    res_high_po, so every level follows the supply and the ratio of the string to that resistor."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or not 1.5 <= vdd <= 2.1:
        raise LevelError(f"vdd must be a supply voltage from 1.5 to 2.1 V, not {vdd!r}")
    scale = AMPLITUDE_TYPICAL * vdd / VDD_NOMINAL
    return [scale * fraction(code) for code in range(LEVELS)]
