# Loop bench: no operating point at ff

## What we saw

Run C1 (`.ci/run` of commit 00dbcee, 2026-12-22) found the band and KVCO at ff, then hung in both pre-runs of the whole top. ngspice's gmin stepping and source stepping failed on a singular matrix at an internal node of a varactor slice (x1.xvco.xvar.xvp0), and the transient operating point that ngspice falls back to ran for 26 CPU-minutes without finishing. The tt and ss pre-runs converged, and the oscillator-only tuning runs converged at ff.

With `.option rshunt=1e10` the pre-run deck converged by source stepping. The shunt is not harmless. Run LF (`signoff sim signoff/montail.toml loop --corner ff`, 2026-12-22, the shunt in every deck of the bench) tuned to band 18 with 21.6 MHz/V, where run C1's tuning without the shunt had found band 14 at 3.1956 GHz and the vco bench gives 49 MHz/V at band 14. The settling run at ff then ended 105 ps from lock, so lock_corners was unmet at ff in run LF.

## Cause

The varactor was not the cause, only the place where the failure showed. Copies of C1's ff pre-run deck, cut to 1 ns, behaved as follows (schematic, 2026-12-22):

| deck | operating point |
|---|---|
| as run, with or without the divider's .ic, with KLU | every stepping method fails |
| no .ic at all | fails, with cosh overflows in the varactor charge expression |
| varactors replaced by linear 100 fF capacitors | fails |
| TSPC divider removed (fb_clk to ground through 10 kohm) | converges by true gmin stepping |
| as run, `.option gmin=1e-11` or `1e-10` | converges by true gmin stepping in about 30 CPU-s |

The TSPC divider's dynamic nodes have no DC path while its clock stands still, so the whole top's Jacobian is close to singular until gmin holds them. Once Newton wanders, the varactor's charge expression overflows, which is why ngspice named a varactor node. The shunt worked for the same reason, but ngspice models the kit varactor's charge with internal nodes whose voltages stand for charges near 1e-14, and a 10 GOhm shunt on those nodes changes the capacitor, which moved the tuning.

## Fix

The loop bench's whole-top decks now set `.option gmin=1e-11` at every corner, and the shunt is gone. Ten times the default gmin across each device junction adds about 10 pA per junction, far below any bias current in the PLL.

## Second failure

With the converters of the third skew attempt (a differential preamplifier ahead of self-biased inverters) the same ff pre-runs failed again, gmin=1e-11 or not (loop bench through a private configuration, 2026-12-22 at 06:45, schematic). Copies of the pre-run deck cut to 1 ns gave:

| deck | operating point |
|---|---|
| as run (KLU, gmin=1e-11) | every stepping method fails, singular at a varactor node |
| sparse solver, with or without nodesets from the oscillator's own operating point | fails |
| gmin=1e-10 or 1e-9 | fails |
| varactors replaced by linear capacitors | fails |
| TSPC divider removed | converges by dynamic gmin stepping in 17 CPU-s |
| as run, with ck0_raw (the divider's clock) held at 0 V or at vdd in the operating point | converges by true gmin stepping in 27 to 40 CPU-s |

The divider's clock now sits at the new converter's bias point in the operating point, where its dynamic nodes are even less defined than before. The whole-top decks therefore start ck0_raw at 0 V with an .ic, which is also where the converter's clamp leaves it after power-down, and keep gmin at 1e-11. KLU cannot take .nodeset lines in these decks (ngspice stops with "KLU mode cannot create a new element"), so nodesets were not an option.

Run C2 (`.ci/run` on a clean clone of commit 1b0d856, 2026-12-22, 40 minutes) then found that the same .ic leaves the tt pre-runs without an operating point (singular at a varactor node after every stepping method failed), so the loop and power benches gave no value at tt. The .ic is now set at ff alone. The tt and ss decks are then those of the private runs LT and LS of 2026-12-22, which passed every loop row, and the ff decks those of run LF2, which passed too. The divider's start remains fragile, and a start that holds at every corner is still to be found.
