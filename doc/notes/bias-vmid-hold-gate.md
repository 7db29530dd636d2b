# vctrl held to vmid at the slow process when cold

## What we saw

The bias bench restarts two copies of the bias block, pump and loop filter with the filter left at 0.35 V and at vdd - 0.35 V and vctrl_hold high, and step 1 of the sequencer waits 2.56 us for vctrl to reach vmid. At ss and -40 C the copy started at vdd - 0.35 V was still 141.7 mV above vmid at 2.56 us, and the deck printed 4967 ns, the last downward crossing of 10 mV that ngspice found, although the error never stayed under 10 mV. The hold gate (2 um nfet and 4 um pfet, both standard Vt) has too little gate drive at mid-rail there. A scratch sweep at ss and -40 C put it at 35 to 102 kOhm for vctrl between vmid and vmid + 0.15 V, against about 5 kOhm at tt.

The settling time is now read after the run by model.vmid from the bench's waveform. It is the time from the hold's rising edge after which the error stays within 10 mV to the end of the run, taken for both ends, and the worse of the two is vmid_settle_ns. The script fails when the error is still outside 10 mV at the end or is already inside when the hold closes. On the old gate it failed at ss and -40 C with 28.4 mV left at 7 us.

## Attempt 1: a standard gate ten times wider

With a 20 um nfet and a 40 um pfet the script first failed at the low end, because the error began inside 10 mV. The hold was high from the start, so the operating point pulled vmid to the filter's 0.35 V. The hold now closes at 100 ns, after vmid has settled on its own.

The next runs read 0.6 to 0.8 ns at tt, ss and ff, and 1523 ns at ss and -40 C (4.5 ns from the low end). vctrl followed vmid at once, but vmid itself moved, because the filter's current (up to 12 uA) ran through the follower's output. At ss and -40 C vmid sat 55 mV under its level 100 ns after the hold closed at the low end and 45 mV over it at the high end. The band search would see that offset, so the bench now measures vctrl against vmid_ref, the divider node that the follower copies. Against vmid_ref the wide standard gate gave 2110 ns at tt, 2922 ns at ss and 2594 ns at ss and -40 C.

## Attempt 2: an lvt gate

An nfet_01v8_lvt of 20 um and a pfet_01v8_lvt of 40 um (l=0.35) stay under 0.3 kOhm at every corner, against 2.3 kOhm at vmid and 6.5 kOhm at vmid + 0.15 V for the wide standard gate at ss and -40 C. The bench gave 2870 ns at ss and 2166 ns at ss and -40 C, so the gate was no longer the limit. At ss vmid stood 71 mV off its level with 7.2 uA through the follower, which is an output resistance of about 10 kOhm. It adds to the filter's R and to the share of the error that appears at vctrl.

## Fix

The follower's tail went from 20 to 40 uA, its lvt input pair from 14 to 56 um (nearer weak inversion) and its pfet mirror from 14 to 28 um. Its output resistance is now about 4 kOhm at ss. The lvt gate stays. A scratch AC deck with the loop broken at the follower's feedback gate and only the 2 pF on vmid gave these margins.

| corner | crossover (MHz) | phase margin (deg) |
|---|---|---|
| tt | 23.0 | 68 |
| ss | 15.8 | 70 |
| ss, -40 C | 22.1 | 70 |
| ff | 33.6 | 66 |

`signoff sim` of the bias bench on commit 6844b70 (2026-12-23, about 00:18 UTC, schematic) gave the following, in ns from the hold's edge to within 10 mV of vmid_ref.

| corner | from 0.35 V | from vdd - 0.35 V | vmid_settle_ns |
|---|---|---|---|
| tt | 945.6 | 1219.5 | 1219.5 |
| ss | 1332.8 | 1750.4 | 1750.4 |
| ff | 641.8 | 848.9 | 848.9 |
| ss, -40 C | 1222.7 | 1117.6 | 1222.7 |
| tt, -40 C | 878.0 | 979.7 | 979.7 |

The worst case is now ss at 105 C, where the filter's R and C1 are largest (51.5 kOhm and 22.5 pF in the pfdcp bench's run P3).

## Effect on the pump

Open, both gates of the lvt pair sit at least 0.35 V beyond the channel. A scratch deck of bias, pump and filter with the pump off and the gate open found the filter drifting by 63 uV/us at ff and 105 C from vdd - 0.35 V (about 1.3 nA) against 6 uV/us with the old gate, and the same 0.13 uV/us for both gates at tt. Released from vmid, the new gate moves the filter by 0.22 mV at tt and 0.55 mV at ff and 105 C, against under 0.03 mV for the old one. Both are small against the 10 mV band.

The pfdcp bench at tt on the same devices (2026-12-23, 00:05 UTC) gave a static phase error of -7.45 ps, a reference spur of -79.7 dBc, Icp of 121.34 / 121.24 uA and a worst mismatch of 1.24%, as in run P3, with the hold gate at 0.15 kOhm (hold_gate_us 0.012 against 0.44). Under mismatch its 20 samples ranged from -20.6 to +7.0 ps, the same spread as before.
