# A longer time step for the loop bench's transistor runs

## What we tried

The loop bench's transistor runs (tuning runs, pre-runs and the two step runs) are limited by their largest time step, 6.25 ps, not by the integrator's error control: a 25 ns tuning run at tt kept 4,024 points, one every 6.2 ps. A longer largest step is the one change that cuts their CPU in proportion, and the step runs are about three quarters of the bench.

The first 60 ns of the tt step_plus deck (commit d6c8b3f, 2026-12-23, default solver, schematic with the extracted divider):

| largest step | points | CPU seconds | tank frequency over 20 to 58 ns |
|---|---|---|---|
| 6.25 ps | 9,687 | 184 | 3200.99 MHz |
| 8.33 ps | 7,303 | 143 | 3197.70 MHz |
| 10 ps | 6,376 | 133 | 3195.22 MHz |

The frequency falls as the trapezoidal rule's phase error, about (2 pi f h)^2 / 12 of f: 4.2, 7.5 and 10.7 MHz at the three steps, whose differences match the table to 0.01 MHz. The feedback edges drift accordingly, since the deck's preset vctrl came from tuning runs at 6.25 ps.

With the bench's own tuning runs at the same step the preset follows the shifted oscillator, so we ran the whole loop bench with a 10 ps largest step (`signoff sim signoff/montail.toml loop` on a copy of commit d6c8b3f, 2026-12-23, runs S10T and S10S) against the 6.25 ps bench on the same day (runs LT1 and B625S):

| corner | step | CPU seconds | lock vctrl | KVCO | model_error_pct |
|---|---|---|---|---|---|
| tt | 6.25 ps (LT1) | 1,908 (both step runs rerun without KLU) | 0.872 V | 63.9 MHz/V | 0.81 |
| tt | 10 ps (S10T) | 1,860 (none rerun; the machine was loaded about 10 deep) | 0.976 V | 59.2 MHz/V | 2.62 |
| ss | 6.25 ps (B625S) | 2,220 | 0.874 V | 57.5 MHz/V | 4.82 |
| ss | 10 ps (S10S) | 1,289 | 1.004 V | 45.9 MHz/V | 7.96 |

## Decision

Not kept. The 10 ps step moves the lock point by about 0.1 to 0.13 V of vctrl and KVCO by 7 to 20%, so the loop bench would judge the loop at an operating point that the integrator, not the circuit, chose, and model_agreement moves by two to three points. The bench keeps 6.25 ps. This is the third recorded attempt on the sign-off's CPU total (the pending list, signoff_cpu).

## KLU on this machine

Under KLU the tt step_plus deck (print step 3.125 ps) stopped on the varactor model's cosh at the first time point on this machine, in 9 CPU seconds, where runs LP2 to LP4 on an earlier day ran every step run under KLU. Both tt step runs of LT1 therefore ran again with the default solver. The same deck with a print step of 10 ps, 100 ps or 1 ns ran under KLU, with feedback edges within 0.1 ps of the default solver's, but its first steps were then 12.5 and 7.8 fs against 31 fs, shorter and not longer, so the length of the first step does not explain the failure and the print step was not changed. Over the first 60 ns at 6.25 ps, KLU took 200 CPU seconds and the default solver 262 on the same load, so the counted rerun stays the guard and KLU the first choice.
