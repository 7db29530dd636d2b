# Steering at the source side of the cascodes

## What we tried

To keep the switched capacitance off vctrl, we moved the steering switches between the current source and two cascodes, one to vctrl and one to the dummy node.

## What we saw

The charge per cycle at zero offset became +7 to +14 fC (60 to 120 ps of static phase error) at the three corners. We attribute it to the cascodes. When its switch opens, a cascode keeps conducting until its source node has fallen by its overdrive, and that charge lands on vctrl. The pfet cascode's node is larger than the nfet's, so the two tails do not cancel.

## Fix

We went back to switches at the cascode drains and made the cascodes short (L = 0.15 um, 36 um and 18 um wide) to keep the switched node small.
