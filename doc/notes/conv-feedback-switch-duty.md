# Converter power-down switch in the self-bias loop

Each converter's first stage is biased at its trip point by a 21 kOhm resistor from its output back to its gate. To stop the bias in power-down, the resistor now has a switch in series, opened by pd, while a clamp pins the gate to a rail.

## What we saw

The first cut used a single nfet (1/0.15 um, gate on pdb) as the switch. In the quad bench at tt (scratch run of 2026-12-22, schematic, 3.2 GHz in) every converter output had 59.7% duty, against 50.4% before the change. The CML outputs still had 50.0% duty, and neither the tank common mode (0.79 or 0.90 V) nor the load on the converter output moved the figure.

## Cause

The first-stage output swings from about 0.1 V to vdd. An nfet with its gate at vdd stops conducting near 1.2 V, so the feedback resistor saw a clipped copy of the output. The gate settles at the average of what the resistor passes, which was no longer the trip point, and the second stage saw a shifted waveform.

## Fix

The switch is a transmission gate (nfet on pdb, pfet on pd, 1/0.15 um each). With the same drive and loads the duty came back to 52.2% at tt. The clamps on gp and gn come in pairs, one of them always off, so that both sides carry the same junction load.
