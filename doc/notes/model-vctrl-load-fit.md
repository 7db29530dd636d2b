# Model and loop benches fitted vctrl's load differently

## What we saw

At tt the model bench gave a bandwidth of 1.483 MHz and a Corner fitted the loop bench's way gave 1.454 MHz (run C4). The two benches measure the same blocks at nearly the same lock point.

## Cause

The model bench fitted the VCO and the pump together on vctrl as one varactor branch. The loop bench fitted the VCO alone as the branch and added the pump's load at the crossover to C2, because the pump's replica amplifier loads vctrl but tunes nothing (see the loop-vctrl-load-split note). Its KVCO also comes from other runs: the whole top's pre-runs against the model bench's oscillator and divider.

## Fix

Both benches now take R, C1, C2 and the load from one function, `blocks.filter_values`, which runs the filter, the VCO and the pump each on its own and fits the branch to the VCO alone. At tt the model bench (run of 2026-12-23 at 00:11 UTC, commit 4672392) fits 0.288 pF fast and 0.111 pF through 80.3 kOhm, and the loop bench (run L14T) 0.292 pF and 0.116 pF through 77.4 kOhm at its own lock point. What is left between them is KVCO: 42.51 MHz/V at 1.090 V in the model bench against 40.33 MHz/V at 1.074 V from the loop bench's pre-runs, which puts a Corner of the loop bench's values at 1.496 MHz against the model bench's 1.578 MHz.
