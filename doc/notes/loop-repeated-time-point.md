# Loop bench: a waveform point written twice

## What we saw

Run C14 (`.ci/run` on a clean clone of commit 2ce824e, 2026-12-23, 08:28 UTC) stopped the loop bench at ff with "settling/waves.data: time does not increase". The settling run had finished. Row 68,467 of its 85,473 and the row after it both stood at 2.876091 us, with vctrl 6.26 and 6.18 mV apart. Run C13 on the same circuits had passed at ff. In C14 one of the two preruns at ff had met the varactor's cosh overflow and was run again without KLU, so the fit, and with it the settling run's time steps, differed from C13's.

## Cause

Where ngspice cuts a step at a breakpoint it can write the rejected and the accepted point at the same time. The waveform reader took any time that did not increase as a broken file.

## Fix

The reader drops the earlier of two points at one time and keeps the accepted one. Time that runs backwards still fails. The C14 settling waveform now reads as 85,472 points. Its whole loop bench was not rerun before this note was written.
