# Detector hold during the decision (tried and removed)

## What we saw

To make kickback common mode, we tried to stop the detector while the strobe is high: a pfet switch in the followers' drain supply and an nfet switch in the 5 uA droop path. In the amp bench at tt (schematic, 2026-12-22) the peak node then rose by 22 mV during every evaluation (0.590 V to 0.612 V at 0.882 V amplitude, code 0), and the decision at a fixed amplitude changed from pass to fail three strobes after the amplitude stepped down.

## Cause

With the supply switch open, the followers still conducted from the charge on their floating drain node, and nothing discharged the peak node. The peak then moved during the decision itself, which is worse than the kickback it was meant to cure.

## Fix

We removed both switches. The followers run from vdd and the droop current flows at all times. The hold capacitor and the threshold capacitor stay equal (0.25 pF), so the kick at the start of each evaluation is common mode.
