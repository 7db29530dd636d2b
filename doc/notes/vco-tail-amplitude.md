# Tail code barely moves the VCO amplitude

## What we saw

At band 16 and vctrl 0.9 V the differential amplitude changes by less than 0.7% over tail codes 0 to 7 (1.162 to 1.170 V), with its shallow minimum at codes 3 and 4, where the tail resonators are tuned. Fallback gives 1.231 V, 6% more than any tail code. Both common-source nodes swing only about 0.11 V peak to peak at 2f0.

## Cause

At 2.25 mA the core is current-limited. The tank peaks stay clear of the PMOS source (1.42 V) and of ground, so the tail resonators have no triode loading to remove. A high impedance at 2f0 degenerates the current pulses a little, which lowers the fundamental current slightly. The resonators still filter the tail noise and change the impulse sensitivity, which is what they are for at this current.

## Consequence

An amplitude comparator cannot find a tuned code from this curve. Calibration will see every code pass at the highest level it reaches and will choose the middle of the code range, which is close to the tuned code at typical. The threshold levels must be set from the tail-mode amplitude, not from fallback. Each tail code also pulls the frequency by about 2 MHz.
