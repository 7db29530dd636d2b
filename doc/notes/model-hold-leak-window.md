# Leakage held vctrl at the pump window's edge

## What we saw

The first model bench run with vctrl's leakage in the Corner (tt, 2026-12-23 at 00:11 UTC, commit 4672392) gave a leakage of -0.0008 nA, and yet the relock cases moved by up to 2 us. The return with the feedback edge 0.5 ns late took 1.79 us against 1.11 us with the leakage at zero, and the return phase that left the loop where the loss had put it took 3.08 us against 1.15 us. The same corner file with the leakage set to zero and to -0.8 pA gave the same split.

## Cause

While the reference is missing and cp_en is still high, dn stays on and pumps vctrl down to the pump window's edge (0.35 V) within a cycle, while C1 keeps its voltage. The model holds vctrl at the window's edge whenever a current pushes outward there, which is right for the pump's 120 uA. With cp_en low the leakage is the only current, so the same rule held vctrl at 0.35 V for the whole hold while C1 discharged into it through R. The VCO then ran 44 MHz slow at the return instead of at C1's voltage.

## Fix

The window's edge holds vctrl only while the pump runs. With cp_en low, vctrl follows the network under the leakage alone, so C1 pulls it back off the edge within a few tens of nanoseconds. A test covers the case (a loss pumps vctrl to the edge, the pump stops, and vctrl returns to C1's voltage). With the fix, the corner file gives the same relock figures with the leakage at zero and at -0.8 pA.
