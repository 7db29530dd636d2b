# Pump's load fitted as a varactor lag

## What we saw

The loop bench at tt (run of 2026-12-22, 00:41 start, schematic, VCO with its 4 pF tap capacitors) fitted the VCO and pump together on vctrl as 0.53 pF direct and 0.70 pF through 530 kOhm. The model fitted with that branch gave a bandwidth of 1.23 MHz, 3.3 dB of peaking and 30% overshoot for a 100 ps step. The settling run, whose stand-in used the same branch, overshot to +156 ps (31% of its 500 ps start) at 0.62 us and came within 50 ps only at 1.0 us.

## Cause

The 530 kOhm branch was not the varactors. The pump's replica amplifier sees vctrl through eight 125 kOhm segments and 0.5 pF, which loads vctrl at low frequency but tunes nothing. The model and the stand-in both treat the branch as the varactor gates, so the oscillator followed a voltage that lagged vctrl by 371 ns.

## Fix

The bench now runs three AC runs on vctrl: the filter alone, the VCO alone and the pump alone. The branch is fitted to the VCO alone, and the pump's load at the crossover joins C2. At tt the VCO alone gives 0.355 pF direct and 0.185 pF through 92 kOhm (17 ns, the gate feed), and the pump 0.106 pF at 1.41 MHz. The model then gives 2.09 MHz and 0.95 dB.
