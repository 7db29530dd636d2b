# Divider layout: simulation time of the extracted netlist

## What we saw

With the drawn divider in every bench that holds it, run C12 (`.ci/run` on a clean clone of commit c9c76da, 2026-12-23, 06:34 UTC) took 45 minutes 30 seconds and 17,406 CPU seconds of sign-off (290 CPU-minutes), against 189 CPU-minutes in run C10 on the schematic. The loop bench took 2,454 / 2,401 / 2,521 CPU seconds (tt / ss / ff) against 1,618 / 1,482 / 1,681 in C8, each 25-cycle transistor run about 820 s against 490 to 590 s. The vco bench took 1,182 s at tt and 1,170 s at ss against about 580 s, and at ff it did not finish within its 25 minutes.

Part of this was the machine. Two helpers' runs shared it during C12, and the amp bench, which holds no divider, took 271 s against 212 s in C10.

## Cause

Magic writes one device for every finger, so the divider's 15 transistors became 176 in every deck that holds it, with 86 wiring capacitors. In the vco bench's starts and in the loop's transistor runs the divider then holds a large share of the devices that ngspice evaluates at every time step.

## Fix

`make layout` now extracts the GDS with Magic itself (layout/extract.tcl, capacitance only, every coupling capacitor kept) and merges the fingers of each device (layout/merge_fingers.py). Fingers with the same model, length, gate, bulk and pair of diffusion nets are written as one device with their widths summed, nf set to their count and the junction areas and perimeters summed onto the nets they belong to. The configurations name that netlist as the divider's `extracted` netlist, and the sign-off's pex check holds it to the schematic and to Magic's capacitance.

The kit's threshold mismatch goes as 1/sqrt(l·w) with w the device's whole width, so one merged device has the spread of its fingers taken together. Its mismatch draw is not the same, because the kit draws samples device by device in netlist order. With 15 devices in place of 176 the converters behind the divider draw other samples, and quad_skew moved from -3.31 / +3.10 ps to -2.97 / +2.68 ps at 3 sigma with no change of circuit (note "quad_skew with the extracted divider").
