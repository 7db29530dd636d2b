# Tail resonators above the running 2f0

## What we saw

We measure each tail node's 2f0 voltage against the 2f0 current that leaves the node into its resonator (the tail coil, the tail bank and the wire), by Fourier projection over whole cycles of a transient. Before the change, at tt, band 13, cur 4 (3.11 GHz):

| tail code | NMOS node | PMOS node |
|---|---|---|
| 0 | +73.7 deg, 69 ohm | +77.5 deg, 33 ohm |
| 4 | +58.1 deg, 103 ohm | +70.8 deg, 41 ohm |
| 7 | +35.8 deg, 135 ohm | +63.3 deg, 50 ohm |

Both resonators were inductive at 2f0 at every code, and the PMOS side stayed far from resonance even at code 7.

## Cause

The banks had been sized by an AC test at the operating point. In oscillation the node capacitance seen by the resonator is smaller, and the bank spanned only about 35 fF a code on the NMOS node and 43 fF on the PMOS node.

## Fix

From the measured admittance, zero phase at code 4 needed about 210 fF more on the NMOS node and 590 fF more on the PMOS node at 6.23 GHz, and about 150 fF and 510 fF at 6.4 GHz. We scaled the bank units about twofold (about 70 fF a code on the NMOS node and 90 fF on the PMOS node, switches scaled with them), so that the end codes sit well outside each resonator's bandwidth, and reset both fixed capacitors for code 3.5. The same run then gave +15 and +12 deg at code 4, +39 and +33 deg at code 3, and -39 and -36 deg at code 7. At band 9 (3.20 GHz) both nodes cross zero near code 4.
