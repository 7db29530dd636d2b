# Varactor model overflow at the start

## What we saw

With the four-slice varactor the vco bench at ss stopped in its first band-search start (band 6, cur 0, fallback, vctrl at vmid) with "Error: 21025 out of range for cosh in line b.xvco.xvar.xvn3.bcg" (commit 04e6b8c, 2026-12-23, schematic). Later trial starts of smaller slices failed the same way at tt (slice 1, vctrl 0.95 V) and at ff (slice 3, vctrl 1.095 V). The operating point was sound in every case and the gates sat on their taps. The error came in the first transient steps.

## Cause

The kit's cap_var_lvt is a charge source with log(cosh((V - vt) / slope)) terms, slope 0.125 V. An argument of 21025 means that a Newton iterate put about 2.6 kV across the varactor, which the model cannot evaluate. The excursion depends on the solver's path and not on the circuit: the same decks ran with the default sparse solver in place of KLU, and the frequencies of the starts that ran both ways agreed to 1 kHz or better. Removing the tank's .ic also avoided one failure but not the others, and a first step ten times shorter moved the failure to another start of the same deck.

## Fix

The bench runs a deck once more without `.options klu` when ngspice reports this overflow, and prints the number of such reruns (reruns_without_klu). Any other error, or a second failure, still stops the bench. The other benches that start the VCO with KLU (isf, model, loop) can meet the same error with the new varactor.

The overflow was later traced to KLU's solve on the varactor model's inner nodes at time steps of tens of femtoseconds, the first step among them (note on KLU and the varactor model's inner nodes). The vco bench now starts its tank at the operating point, without the common-mode .ic, as the loop bench does. That did not remove the overflow here: `signoff sim` of the vco bench at ff (run LP6, 2026-12-23) still ran 4 of its 50 decks again without KLU, so the counted rerun stays.
