# Damping fit found a growing mode in a decaying kick

## What we saw

At ss and vctrl 0.35 V the kick response of the new replica loop decays within about 600 ns with a small slow undershoot. The matrix-pencil fit with four modes returned a mode growing at 0.86 per us with almost all of the energy, and the bench stopped with "the kick response grows" (pfdcp pump deck, ss, schematic, 2026-12-22). The energy of each mode had been taken over infinite time, which is undefined for a mode that is not decaying, and four modes were more than the data holds.

## Fix

The fit now starts at one mode and adds modes until the residual is under 1% of the kick's peak, and each mode's share is its energy over the fitted window. The same waveform then reads damping 0.63 at 1.6 MHz. A mode that grows with at least 5% of the energy still fails the run.
