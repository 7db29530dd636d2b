# Bank switch gates above the 1.95 V stress limit

## What we saw

The first run of the stress measurement over every device of the VCO (vco bench decks with all loads, schematic) found the worst terminal pair on the band bank's on switches, not on the core:

- tt, band 13, cur 4, tail code 4: 1.885 V from the gate of xbank.xsw3 to its drain.
- ff, band 13, cur 4, fallback: 1.978 V on xbank.xsw3 and 1.966 V on xbank.xsw2.
- ff, same run: 1.925 V across the fallback buffer (xcore.xi2p, xi2n), whose output rode above vdd.

## Cause

An on switch of the bank sits between the two MIM capacitors of its bit, with its drain and source at the virtual ground. The branch current swings them by about 0.09 V below ground, while the gate sits at vdd. At ff the supply alone is 1.89 V, so there is only 60 mV of room. The old block testbench took the drain minus the gate, so it never saw this pair.

The fallback switch xmfn (60 um) couples the tail node's swing onto its gate, and the minimum-size inverter could not hold the gate at vdd.

## Fix

- The last stage of each bank and tail-bank control buffer now pulls up through an nfet follower, so an on switch sees about vdd - vt on its gate (about 1.1 V at tt). A long nfet (w 0.42 um, l 15 um) to ground holds the follower's level at a few uA.
- The gate of xmfn has a 0.5 pF MIM capacitor to ground.
- The same ff run then gave 1.949 V in tail mode and 1.920 V in fallback at cur 2, with the top varactor slice's gate and the fallback switch as the worst pairs. The core current trim keeps the swing below that at every corner.
