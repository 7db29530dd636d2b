# A 150 ps reset made the detector gain too high

## What we saw

With the overlap of up and dn near 150 ps at tt, the charge per cycle rose 1.2 to 1.4 times as fast as Icp times the offset between -20 and 20 ps. The pulses were too short for the switch drive and the steering nodes to settle, so a longer pulse added more than its share of charge. Stronger switch drive made it worse (1.3 to 1.6).

## Fix

We kept the overlap at about 180 ps at tt (138 ps at ff, 244 ps at ss). The local gain is then 0.94 to 1.16 at the three corners.
