# Top varactor slice over the stress limit at ff

## What we saw

The vco bench at ff (2026-12-22, schematic, with the wider mirror) calibrated to cur 2 and tail code 3 at band 14, under the comparator's stress-safe level. The tail-mode stress was 1.973 V and the fallback stress 1.929 V, against the specification's 1.95 V. The worst pair was the gate of the top varactor slice (xvar.xvn2 and its feed resistor xrbn2) to the substrate: the gate swung from 1.073 V to 1.973 V around its tap at 1.463 V. The middle slice was next at 1.936 V.

## Cause

The gate of each slice swings about half the tank swing around its tap. The taps follow vdd, so the top tap is highest at ff, where the amplitude is also highest. The stress moves only about 0.34 V per volt of amplitude, so the stress-safe level must sit well under the ff amplitude to help.

## Fix

We lowered the ladder's top tap from 0.78 vdd to 0.75 vdd (xrl0 l from 40 um to 46 um), about 40 mV at ff, which moves every tap down slightly. The rerun's figures are in the VCO document. The lower taps cost some KVCO at the top of the window (see the note on KVCO).
