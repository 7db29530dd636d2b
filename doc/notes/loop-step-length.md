# The step runs' length and model agreement

## What we saw

The two whole transistor step runs take about three quarters of the loop bench's CPU time, 27 to 29 CPU seconds a reference cycle on this machine (runs LP2 and LP3). Their first ten cycles give lock_count and lock_correction. model_agreement compares the model with half the difference of the two runs over 25 compared edges, and the CPU cap of the loop bench in the plan assumed shorter runs.

## How the figure moves with the length

We recomputed model_error_pct from the saved errors of each run (step_plus_error.txt, step_minus_error.txt and corner.json of the bench folder) over the first 12, 15, 18, 20 and 25 edges with `python3 -m model.step_length FOLDER`. The model's response over fewer edges is the start of its response over 25, so a shorter run can only read the same or less.

| corner and run | 12 edges | 15 | 18 | 20 | 25 | edge of the largest gap |
|---|---|---|---|---|---|---|
| tt, LP2 | 0.39% | 0.59% | 0.75% | 0.79% | 0.81% | 20 |
| ss, LP3 | 3.33% | 4.12% | 4.68% | 4.84% | 4.84% | 19 |
| ff, LP4 | 1.94% | 2.23% | 2.23% | 2.23% | 2.23% | 14 |
| ff, LP1 (tank .ic start) | 1.81% | 2.10% | 2.10% | 2.10% | 2.10% | 14 |

Edges count from 0, the edge of the step. LP2, LP3 and LP4 are `signoff sim` of the loop bench at tt, ss and ff on commit 63f8c88 (2026-12-23, schematic), LP1 at ff on commit 35a2233.

At tt and ss the gap between the transistor loop and the model still grows after the tenth edge, and its largest value falls at edges 19 and 20. Runs of 12 or 15 edges would read half to three quarters of the 25-edge figure there, so they would not stand for it. Twenty edges come within 0.02 points at tt and equal it at ss.

## Decision

The runs keep 25 compared edges. The model_agreement row asks for at least 25 reference cycles, and the figures above show that fewer would read lower at tt and ss. Twenty edges would save about 280 CPU seconds a corner but would change the row, which is the specification's. The CPU cap of the loop bench is therefore not met by this change (see the closed-loop document, CPU time).
