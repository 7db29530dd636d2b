# Amplitudes read before the oscillator settled

## What we saw

The vco bench read every amplitude 8 ns after the start-up kick. A 60 ns start at tt (band 10, cur 7, tail code 4, schematic, 2026-12-22) still fell from 1.7505 V at 8 ns to 1.7398 V at 58 ns, and at cur 0 in fallback the amplitude still moved by 0.065% a nanosecond at 30 ns. The design review found the same at ss, where code 0 gained 0.89% over fallback at 20 ns against 0.33% at 8 ns.

We first tried to keep one oscillator running through every setting of the calibration, changing the codes between segments as the logic does. The tail code and fallback changes settled within 10 to 20 ns, but each change of cur collapsed the amplitude. At tt, band 10, the step from cur 1 to cur 2 took the amplitude from 1.10 V down to 0.50 V, and it had not recovered 12 ns later.

## Cause

- The `.ic` that kicked the tank to vdd/2 +- 0.25 V also fixed the charge on the varactors' coupling capacitors. The running tank's common mode is near 0.37 to 0.46 vdd, not vdd/2, so the varactor gates started up to 0.19 V below their taps and returned through the 20 kohm feeds and the ladder with a time constant of about 12 ns.
- A cur bit that turns on connects its segment's gates, held at vdd while off, to the mirror's diode. The charge pulls the diode node towards vdd, every segment of the mirror loses gate drive, and the 100 uA reference recharges tens of picofarads of gate. This is a property of the circuit, and the note on the cur step covers it.

## Fix

- The tank now starts from its bias point with both sides at 0.43 vdd and a differential charge pulse (8 mA for 40 ps). The varactor gates start within about 0.05 V of their taps.
- Every change of cur is a fresh start. Within one cur, the bench keeps the oscillator running from tail code 4 to fallback and through the other tail codes.
- The bench fits the slope of the per-cycle amplitude over every 3 ns window and reads its figures from the last 2 ns of a segment, only when every window ending after the segment's settle time moves less than 0.05% a nanosecond. A segment that has not settled is lengthened (30 ns from a start, 12 ns after a change, up to 96 ns) and the session rerun; past that the bench fails. It prints the longest settle time as settle_ns.
