# Dummy buffer lost its nfet pair at high vctrl

## What we saw

The first rail-to-rail buffer used nfet_01v8 and pfet_01v8 diode loads. The pfet_01v8 threshold is about 1.0 V at L = 0.5 um, so the diodes sat near 0.7 V and the nfet pair ran out of drain voltage above about 1.2 V of common mode. At vctrl = 1.45 V the dummy node drifted to 1.75 V during a long dn pulse.

## Fix

The diode loads, the folding mirrors and the output mirrors are lvt devices, which leaves both pairs in saturation from 0.35 V to vdd - 0.35 V. With one current steered away for a long time, the buffer still lets the dummy node move by 60 to 160 mV, because its output is limited to six times a 20 uA tail. In lock both currents leave the dummy node together, so this only affects acquisition.
