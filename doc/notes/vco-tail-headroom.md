# VCO tail source out of saturation

## What we saw

The first core had a 24x pfet_01v8_lvt mirror at L = 0.5 um and 60 um PMOS devices in the cross-coupled pair. It oscillated, but the tail node settled at 1.55 V, only 0.25 V below vdd, and the supply current was 1.74 to 1.87 mA instead of 2.4 mA.

## Cause

The pfet_01v8 at L = 0.15 um needs about 0.87 V of gate drive for 100 uA at 10 um, and its threshold rises steeply with length. With the tank common mode near 0.75 V, the PMOS pair needs most of the rest of the supply, so the tail source was pushed into triode. The mirror also loses current at low drain voltage because its diode sits at 0.76 V while the tail sits near 0.38 V.

## Fix

- The pair is now 240 um wide (48 fingers), which lowers the PMOS source to 1.42 V.
- The mirror uses pfet_01v8_lvt at L = 1 um with 5 um fingers (8 in the diode, 192 in the tail) for a lower saturation voltage and a higher output resistance.
- The core now gets 2.25 mA with 0.38 V across the tail source. The remaining shortfall from 2.4 mA is the drain-voltage difference between diode and tail.
- The tank common mode stays near 0.75 V, not vdd/2. The divider's clock pair must accept that level.
- A total W of 1440 um with 24 fingers failed to bin in ngspice. The tail is kept at 960 um per instance.
