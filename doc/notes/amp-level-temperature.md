# Levels drifted 4% with temperature

## What we saw

After the detector changes, the amp bench at ss (schematic, 2026-12-22 18:46) gave trips 3.8% (code 120) and 4.5% (code 16) above the table, and at ff 1.6% below it. The fine region then started at 1.401 V at ss, above the lowest fallback amplitude of about 1.35 V, and code 127 tripped at 1.946 V at ff, under 1.95 V.

Scratch transfer runs (filtered hold node less replica, amplitude held) showed that temperature, not process, moved the detector: at 1.4 V of amplitude the tt process lost 19.8 mV between 27 and 105 C, and the ss process at 27 C sat within 2 mV of tt.

## Cause

The followers charge the hold node only near the tank peaks, in a short conduction angle, while the replica conducts all the time. The gap between the two grows with the thermal voltage, so the detector falls against the replica as it warms.

## Fix

We tried the replica's droop resistor at 150, 400, 20, 10 and 7 kOhm (50 kOhm before). Less current made the drift worse (-29.6 and -37.3 mV from 27 to 105 C at 1.4 V), more current made it smaller (-11.2, -5.1 and -2.0 mV). At 7 kOhm the replica draws about 30 uA and the drift is -2.0 mV, and the corners move by -5.3 mV (ss) and -3.1 mV (ff) against tt. After a new trim at tt the bench gave ss trips 1.5 to 1.7% and ff trips 0.1 to 0.5% above the table, with the fine region from 1.362 V at ss to 1.978 V at ff. The replica's current adds about 25 uA to the cell.
