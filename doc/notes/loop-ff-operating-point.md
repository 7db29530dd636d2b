# Loop bench: no operating point at ff

Run C1 (`.ci/run` of commit 00dbcee, 2026-12-22) found the band and KVCO at ff, then hung in both pre-runs of the whole top. ngspice's gmin stepping and source stepping failed on a singular matrix at an internal node of a varactor slice (x1.xvco.xvar.xvp0), and the transient operating point that ngspice falls back to ran for 26 CPU-minutes without finishing. The tt and ss pre-runs converged, and the oscillator-only tuning runs converged at ff.

The singular node is internal to the varactor model of an AC-coupled slice. We did not find why only ff fails, and the pfdcp bench had met the same failure at ff with the PFD on the TSPC output.

We added `.option rshunt=1e10` to every deck of the loop bench, as the pfdcp bench already does. The same pre-run deck then converged by source stepping in a few seconds. A 10 GOhm shunt leaks at most 0.2 nA from vctrl against a 120 uA pump, so it moves no figure of the loop.
