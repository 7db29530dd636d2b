# Amplitude comparator kickback and threshold settling

The comparator compares the peak detector output (held on a MIM capacitor) with a tap of the threshold string, selected by the level inputs. Both inputs of the StrongARM are high-impedance nodes.

## What we saw

- With a 0.5 pF hold capacitor and only 0.1 pF on the threshold node, kickback from the StrongARM moved the threshold node by 10 to 20 mV on every strobe and the peak node by a fifth of that. The trip points then depended on how far the threshold node had recovered, and level 3 passed at 95% of 1.35 V at tt and ss.
- Switching the level shares the threshold capacitor's charge with the tap, which has no low-impedance driver. The tap dipped by 60 mV and recovered with a time constant of about 34 ns at ss, so a read 60 ns after a level change saw a threshold that was still low.
- With an nfet input pair at 0.5 V common mode, the StrongARM at ss (1.71 V, 105 C) took over 5 ns to resolve. The strobe fell first, so the latch was never written.
- The SR latch powers up in either state, so ok is undefined until the first strobe.

## Fix

- Equal 0.25 pF MIM capacitors on both comparator inputs, so that kickback is common mode.
- The string runs at 10 uA instead of 5 uA, which halves its impedance.
- A pfet input StrongARM (lvt, l=0.35), which has full overdrive at the detector's 0.3 to 0.8 V common mode. The worst strobe-to-ok delay seen in the bench is now 1.0 ns at ss.
- The bench reads each level at the sixteenth strobe after it is set, as the calibration sequence does. The logic must not read a level sooner than that, and must ignore ok before the first strobe.
