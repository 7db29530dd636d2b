# The tail mirror at its knee at the top cur codes

## What we saw

At tt (vco bench, 2026-12-22, schematic, commit a25be6c, band 11, tail code 4) cur 6 drew 3.978 mA and cur 7 4.086 mA, against 4.8 and 5.2 mA by design, with 0.165 V across the tail source at the calibrated code. The design review measured 4.12 mA at tt and 3.73 mA at ss at cur 7, with 0.155 V across the mirror.

## Attempts

We characterised one 100 uA unit of the mirror (pfet_01v8_lvt, its diode at 100 uA, tt, DC sweep of the copy's drain) to see how much a different unit buys:

| unit | gate-source voltage | current at 0.15 V | at 0.2 V | at 0.3 V | at 0.5 V |
|---|---|---|---|---|---|
| as drawn, 80 um by 1 um | 0.665 V | 72.7 uA | 82.3 uA | 91.3 uA | 96.3 uA |
| 320 um by 1 um (a quarter of the density) | 0.534 V | 81.4 uA | 87.4 uA | 93.2 uA | 97.9 uA |
| 80 um by 0.5 um | 0.539 V | 68.3 uA | 76.6 uA | 86.4 uA | 98.1 uA |

- A four times wider mirror gains about 10% at 0.15 V. It would take the lvt gate area to about 17,000 um, four times the leakage path that already sets the pd current at the fast process when hot, and four times the charge that each cur step dumps on the diode (see the note on the cur step).
- A shorter unit loses current at low drain voltage.
- The third attempt was to give the mirror voltage rather than a better knee. The tail node sits near the tank's peak plus the pairs' peak gate drive, so at the top codes, where the core reaches its voltage limit, more current only lifts vt towards vdd. Wider pairs would lower the gate drive but load the tank, and the band bank would have to be recentred for coverage. It was not tried.

## Status

Not fixed. Every cur code still adds current (the bench prints core_ma_cur<N> for each code it visits), but the top codes add much less than designed: at tt cur 6 and 7 drew 4.040 and 4.129 mA, and at ff cur 1 and 2 drew 3.618 and 3.833 mA (runs V7T and V6F, commit 99d2a82). With the comparator's top level at code 97, calibration ends on cur 6 at tt. At ss it still ends on cur 7 at 1.4418 V against a top-level trip of 1.6856 V, because at 1.71 V the core reaches its voltage limit well under the level that follows vdd.
