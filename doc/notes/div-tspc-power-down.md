# TSPC divider with its clock stopped

In power-down the ck0 converter clamps its output low, so the TSPC divider's input inverter holds clock1 high and every stage stops in one phase.

## What we saw

The first pd bench ran the whole PLL with pd high and a separate supply ammeter on each block (scratch run at tt, 2026-12-22, schematic). The divider drew 57.6 uA, with y1 at 0.90 V and qb1 at 0.34 V at the operating point, and the same pattern in the later stages.

## Cause

In the clock-high phase a TSPC stage drives its qb node, but y is left floating whenever x is low. In the clock-low phase y is precharged and qb floats. With no clock, the leakage of the off devices parks these nodes near mid-rail, and the next gate conducts from vdd to vss. This is a DC state, so it also holds on silicon after a long power-down.

## Fix

tspc_div16 gains a pd input. A minimum nfet pins y1 low, which leaves stage 1 with qb1 high and clock2 low, and minimum pfets pin qb2, qb3 and qb4 high, the nodes that float in the clock-low phase of the later stages. Every node is then driven, and the divider draws 2 nA with pd high at tt. Each pin adds one minimum drain to a dynamic node.
