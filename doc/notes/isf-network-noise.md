# Passive networks read low in .noise

## What we saw

With the tank split into its own networks, we compared the input-referred noise current of each network in .noise with 4kT Re(Y) from the same network's admittance. The networks decks were those of the isf bench at tt (2026-12-22, schematic, the code of commit 4e25433), with the tank networks at f0 and the tail networks at 2f0, 27 C.

| network | 4kT Re(Y) (pA/√Hz) | .noise (pA/√Hz) | .noise against 4kT Re(Y) (dB) |
|---|---|---|---|
| coil | 6.116 | 6.116 | 0.00 |
| bank | 2.838 | 2.702 | -0.43 |
| varactor | 1.301 | 0.798 | -4.24 |
| tail_n, tail mode | 10.218 | 9.990 | -0.20 |
| tail_p, tail mode | 11.392 | 11.112 | -0.22 |
| tail_n, fallback | 37.638 | 33.566 | -0.99 |
| tail_p, fallback | 34.128 | 31.648 | -0.66 |

A varactor slice alone (w=2, l=0.18, vm=48, gate at 1.0 V) read Re(Y) = 16.3 µS at 3.2 GHz and no noise at all in .noise.

## Cause

The kit's cap_var_lvt carries its series resistance as a resistor whose value is an expression of the varactor's voltage. ngspice turns such a resistor into a behavioural source, which has no noise, so .noise keeps only the feed resistors of the varactor network. The on switches of the banks and the fallback switches sit at zero drain-source voltage, where the kit's thermal noise model gives about 0.8 of 4kT/R_on. Every one of these networks carries no signal in its deck, so the fluctuation-dissipation theorem gives its noise exactly.

## Fix

The estimate takes the noise of every passive network (coil, bank, varactor, tail networks) as 4kT Re(Y) at the corner's temperature, from the .ac admittance that the deck already measures. The loads on the tank (comparator and divider) carry bias current, so they keep .noise. On the figures above this raises the varactor's phase noise by 4.24 dB and the fallback tail networks' by 0.66 to 0.99 dB.
