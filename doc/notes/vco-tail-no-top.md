# Amplitude against tail code has no top

## What we saw

After the tail banks were centred on the running 2f0 and widened so that their end codes sit well outside each resonator's bandwidth, the amplitude still falls steadily from code 0 to code 7. At tt (vco bench, 2026-12-22, cur 7, band 10) it went from 1.6769 V at code 0 to 1.6433 V at code 7, against 1.6069 V in fallback, while both tail nodes crossed zero phase near code 4. At ss it was flat within 0.2%.

## Cause

In this core the largest amplitude comes with the resonators above 2f0 (inductive at 2f0), not at zero phase, so the amplitude does not mark the tuned code. The tail resonators still raise the amplitude over fallback wherever the core is near its voltage limit.

## Consequence

The logic's rule (middle of the longest run of codes that pass one fine step over the fallback level) finds every code passing at tt and picks code 3, one code from zero phase. Where only the low codes pass, it picks a code above the tuned one. The bench prints both tails' phase at the chosen code so that this stays visible.
