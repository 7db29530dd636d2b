# CI time depends on the machine's speed, not only on the benches

## What we saw

Run C2 (`.ci/run` of commit 1b0d856, 2026-12-22 morning) took 40 minutes and 208 CPU-minutes on 8 cores, although its loop and power benches stopped at their pre-runs at tt. With the private runs of those two benches at tt (2,130 and 919 CPU seconds, runs LT and LP of the same morning) the whole CI came to about 250 CPU-minutes, over the 240 it must stay under.

In the afternoon the same loop bench at tt, with the same decks, took 984 CPU seconds (run T2), and in run C3 (`.ci/run` of commit 9bd3f1f) 1,050. All three printed the same lock figures (39.25 ps over the last 20 cycles, 17.07% model agreement). The whole of C3 took 15 minutes 55 seconds and 100.6 CPU-minutes.

## Cause

The loop bench did not change between LT and T2, so the factor of about 2.2 is the machine's. What made the morning slower was not found from inside the virtual machine. Oversubscription alone does not explain it: one oscillator deck of the pfdcp bench took 7.9 CPU seconds alone, 7.4 to 7.7 s with eight copies at once and 8.1 s on average with sixteen copies on the 8 cores (2026-12-22 afternoon). The morning's runs were made while other simulations loaded the machine to 12 to 15; a busier host under the virtual machine would also slow every run, and we cannot see the host.

We also found that signoff starts its runs in the order of the specification's rows, not of the configuration's benches: with the loop, power and model benches listed first, C3 still started the vco, isf and pfdcp runs first. The order was put back.

## Fix

No circuit changed for this. The power bench now runs 60 ns after the pump is enabled in place of 120 ns and averages the last 40 ns (four reference periods). It also prints the drift between the two halves of that window: -0.011% at tt in C3, with 29.145 mW as in LP's 120 ns run. At C3's speed the whole CI needs about 100 CPU-minutes; at the morning's speed the same work would need about 220, still under 240 but with little margin. The ci_time row was taken off the pending list on C3's figures. Run C4 (`.ci/run` of commit 1d89274, with the ss tail code changed and a full-lock run on the machine at the same time) took 21 minutes 39 seconds and 127.8 CPU-minutes, and its loop bench 1,404 CPU seconds at tt on the same decks as C3.
