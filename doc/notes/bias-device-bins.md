# Mirror ratios and model bins

The SKY130 fet models are binned by length and width, and ngspice picks the bin from the instance's total width while BSIM4 evaluates the bin's equations at the width of one finger.

## What we saw

- An nfet_01v8 with w=4 l=1 nf=2 stopped the simulator (`Dsub is negative`).
- A mirror of w=2 l=1 against w=20 l=1 nf=10 gave a ratio of 10.5 instead of 10, and w=2 l=2 against w=4 l=2 nf=2 was 7% off. The current of one finger depends on how many fingers share the instance.
- A weak start-up pull-up of w=0.42 l=20 passed at tt and stopped the simulator at ss (`Pclm is not positive`).

## Fix

Every ratioed device in the bias block and the comparator uses fingers of at least 7 um, so that the total width and the finger width fall in the same bin (7 um and up). Lengths sit inside a bin (1.5, 1.8, 3 or 6 um), never on a boundary. With w=7 against w=70 nf=10 the ratio is 10.000. The start-up pull-up is now w=0.5 l=15, which all three corners accept.
