# A phase-noise run of the model bench overflowed the varactor's cosh in CI

## What we saw

The last `.ci/run` on record (on commit d6c8b3f, 2026-12-23) stopped the model bench at ff: its fallback-mode phase-noise transient (noise_fallback/transient, 10 ns) failed with "Error: -724.215 out of range for cosh" under KLU. So jitter_tail_stretch at ff had no value, and the fault montail_filter_resistor_width could not be judged, because its row failed without the fault too. `signoff sim` of the model bench at ff on the same commit on this machine (2026-12-23, 21:00 UTC) ran the same deck without the error.

## Cause

The one named in the note on KLU and the varactor model's inner nodes: at the start's femtosecond steps KLU can take a wrong Newton iterate on the varactor model's inner nodes, and log(cosh()) overflows. Whether it does depends on rounding, so the same deck passes on one machine and fails on another. The oscillator decks of model/isf.py (the isf bench's runs with and without kicks, and the model bench's phase-noise runs) had no rerun guard.

## Fix

The oscillator decks of model/isf.py run with ngspice's default solver. They hold the oscillator and its loads alone. The ff noise_fallback transient took 8.8 CPU seconds with the default solver against 7.6 with KLU (this machine, same deck). The isf bench's kick runs cost more: `signoff sim` of the isf bench at ff with the default solver (run IS1, 2026-12-23, beside other simulations) took 255 CPU seconds against about 175 a corner in run B1, with isf_tank, isf_tail and isf_device at 0.511 / 2.87 / 1.914 dB as in run LP7. We chose a bench that cannot stop on this error over a rerun guard, since the sign-off's CPU total is not met either way (pending list, signoff_cpu). The whole transistor loop and the block runs, whose decks are larger and where KLU saves about a quarter, keep KLU with the counted rerun guard.
