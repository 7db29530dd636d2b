# Loop bench: no operating point at ff

Run C1 (`.ci/run` of commit 00dbcee, 2026-12-22) found the band and KVCO at ff, then hung in both pre-runs of the whole top. ngspice's gmin stepping and source stepping failed on a singular matrix at an internal node of a varactor slice (x1.xvco.xvar.xvp0), and the transient operating point that ngspice falls back to ran for 26 CPU-minutes without finishing. The tt and ss pre-runs converged, and the oscillator-only tuning runs converged at ff.

With `.option rshunt=1e10` the same pre-run deck converged by source stepping in a few seconds. The pfdcp bench had met the same failure at ff and uses the same option.

The shunt is not harmless. Run LF (`signoff sim signoff/montail.toml loop --corner ff`, 2026-12-22, the shunt in every deck of the bench) tuned to band 18 with 21.6 MHz/V, where run C1's tuning without the shunt had found band 14 at 3.1956 GHz and the vco bench gives 49 MHz/V at band 14. The shunt therefore sets the DC level of a node that the varactor bias depends on. The settling run at ff then ended 105 ps from lock (mean 98 ps), so lock_corners is unmet at ff in run LF.

The bench now adds the shunt at ff alone, so tt and ss run the decks of run C1. The cause of the singular node and a DC path for it in the varactor slices remain to be found, and until then the ff loop figures are not figures of the design as drawn.
