# A cur step disturbs the whole tail mirror

## What we saw

In one running transient at tt (band 10, tail code 4, schematic, 2026-12-22), cur was raised one code every 12 ns from cur 0. Each step that turned a segment on made the core current and the amplitude fall before they rose:

| step | amplitude before | least amplitude after the step | core current before, least after |
|---|---|---|---|
| cur 0 to 1 | 1.19 V | 1.03 V | 2.39 mA, 1.89 mA |
| cur 1 to 2 | 1.10 V | 0.50 V | 2.19 mA, 0.96 mA |
| cur 2 to 3 | 1.01 V | 0.72 V | 1.87 mA, 1.27 mA |

Twelve ns after each step the amplitude had not come back to the value that a fresh start at the new code gives.

## Cause

Each trim segment's gates are held at vdd while off and switched onto the mirror's diode (ib_vco) when on. bit 2's four segments carry about 1280 um by 1 um of pfet_01v8_lvt gate, so turning it on puts several picocoulombs onto the diode node, whose own gate load is tens of picofarads. The diode node rises, every segment loses gate drive at once, and only the 100 uA reference current brings it back, over tens of nanoseconds.

## Consequence

- The vco bench starts the oscillator afresh at every cur code, since a running session does not settle in a useful time.
- In the running oscillator one code down from the calibrated codes at tt (cur 4 to 3) moved the edges by -226 ps beyond the new frequency's ramp within 40 ns, so the logic no longer changes cur in lock (see the note on the in-lock cur step). It still changes cur with the outputs off, in calibration and at the final band.

## Status

Not fixed. Holding the off segments' gates at a replica of the diode voltage through a switch, or a reservoir capacitor on ib_vco, would cut the dip. Each calibration decision waits 16 reference cycles (160 ns) after a code change, and no bench yet checks that wait against the dip in a running oscillator (pending list, vco_cur_step).
