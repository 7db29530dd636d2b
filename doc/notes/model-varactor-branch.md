# A single C2 could not carry the VCO's load on vctrl

## What we saw

The first transistor lock at tt overshot 22% of its 500 ps start error, where the pulse-by-pulse loop of the design review gave 9 to 10%. The loop bench's AC run of vctrl's load at tt (band 12, vctrl 0.95 V, VCO and pump, filter apart) read 0.93 pF at 0.3 MHz, 0.59 pF at 2 MHz and 0.44 pF at 10 MHz, so no single C2 fits it over the loop's band.

## Cause

The varactor gates are fed through 50 kOhm from ladder taps that have no capacitor and sit a few hundred kOhm from the rails. Part of the gate charge settles in 50 to 200 ns, and while it does the VCO follows vctrl less the gate's move. The loop engineer fitted the load as 0.41 pF in parallel with 0.29 pF through 169 kOhm (49 ns).

## Fix

The model carries the branch (c_var_fast, c_var_branch, r_var_branch) as a varactor from vctrl to a gate node with its own capacitance and resistance to ground, and tunes the VCO with vctrl less the gate. filter_values fits the branch to the AC run of the load at each corner. With the loop engineer's tt values (filter C2 0.252 pF) the model's response to a 100 ps step overshoots 17.3% at cycle 37, against 11.2% with the same load as a plain 0.59 pF (model runs, the plan's typical values otherwise). The fix in the circuit, a capacitor on each ladder tap, belongs to the VCO.
