# CML divider: clock pair headroom at a vdd/2 tank

The first divider cut did not divide. It had a regular-Vt clock pair of 6 um, track and hold pairs of 4 um and a 10x tail at L = 0.25 um. With the 3.2 GHz tank drive at tt, both latch outputs sat at the same level for the whole run, and the divider drew 1.43 mA instead of 2 mA. A second cut with a 16 um low-Vt clock pair started from an unbalanced state, but the output swing decayed to the balanced point within a few nanoseconds.

Two things were wrong:

- The clock pair is driven straight from the tank, whose common mode is vdd/2. A regular-Vt nfet needs about 1.0 V of Vgs for 0.5 mA at 8 um, so at the clock crossing the tail was left with 0.04 V and fell deep into triode.
- A 4 um track pair needs an overdrive of about 0.4 V at 0.5 mA. A 0.5 V input swing could not steer the tail fully, and the loop gain around the two latches stayed below one.

We moved the clock pair to nfet_01v8_lvt (now 36 um, about 0.6 V of Vgs at the crossing) and widened the track and hold pairs to 16 um. The tail node now stays between 0.33 and 0.53 V over the cycle at tt and between 0.26 and 0.42 V at ss. Because the tails run at a lower drain voltage than the diode, they are 11 times the diode, which gives 1.0 mA per latch.

The cost is input capacitance on the tank. The divider presents about 85 fF per side at 3.2 GHz (88 fF at ss, 81 fF at ff), including a 10 fF wire estimate, and the VCO tank has to include it.
