# Pump current read through a 0 V source on coarse time steps

## What we saw

With a 50 ps maximum step, the current through the 0 V source in series with the pump output read -135 uA in the middle of a -120 uA pulse and jumped back at the next clock edge. The charge per cycle at zero offset moved from -1.34 fC (20 ps step) to -1.07 fC (5 ps and 2 ps steps). The trapezoidal rule leaves an alternating error on capacitor currents after a sharp edge, and it only dies out when the next breakpoint forces a small step.

## Fix

The charge runs use a 5 ps maximum step, where the results agree with 2 ps within 0.012 fC. The current runs average over 2 ns well inside a 6 ns pulse.
