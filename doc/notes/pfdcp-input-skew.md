# PFD input paths depended on the edge rate

## What we saw

With the divider's real output edge on fb (about 122 ps from 10 to 90% at the PFD pin) and a 50 Ohm, 50 ps reference, the fb path from pin to flip-flop clock was 22.2 ps slower than the ref path (tt, schematic, hand deck with the converter, the TSPC divider and the PFD, 2026-12-22). With two linear edges of 50 and 150 ps through 50 Ohm the difference was 21.0 ps, so it is the edge rate and not the driver. The first inverter (1 um / 0.5 um into a 2 um / 1 um buffer) is slow next to a 150 ps ramp, and its delay grows with the ramp by about a fifth of the edge time.

## Attempts

Each row is the fb-minus-ref path delay with the real fb edge, unless noted.

| first stage, pfet / nfet (um) | second stage | tt | ss | ff |
|---|---|---|---|---|
| 1 / 0.5 (first cut) | 2 / 1 | 22.2 ps | | |
| 6 / 3 | 2 / 1 | 10.9 ps | | |
| four balanced stages, 4 / 2 first | | 15.5 ps | | |
| 21 kOhm and 10 fF ahead of a 2 / 1 stage | 2 / 1 | 24.7 ps | | |
| 0.42 / 6, trips low | 4 / 1 | 4.3 ps | 12.0 ps | 0.3 ps |
| 0.42 / 4, trips at 0.38 vdd | 2 / 0.5 | 3.7 ps | 10.2 ps | |

The RC filter makes both edges alike, but its delay then depends on the source resistance (2.5 ps with 50 Ohm on both inputs, 20.3 ps with 2 kOhm on fb). A first stage that trips well below vdd/2 reaches its threshold early on a slow edge by about as much as it lags, which cancels at tt and leaves a part that grows with the stage's own delay at ss.

## Fix

The last row is in the cell. In the pfdcp bench, with the present converter and divider, the skew is 5.4 ps at tt and 11.8 ps at ss, and the static phase error follows it (-5.3 and -10.0 ps). The fb edge itself is 150 ps at tt and 193 ps at ss there. The rest at ss is still open. A stronger divider output stage would shrink it in proportion to the edge time.
