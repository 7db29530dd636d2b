# Gated buffer sizing for I to Q skew at the pins

The rows pin_skew and pin_duty judge the gated outputs at 3 sigma of mismatch at ss. The first-cut buffer (a NAND and three tapered inverters near minimum size) spread the skew at the pins to a sigma of 5.17 ps, against 0.75 ps at the converter outputs. Every run below is the quad deck at ss with 30 mismatch samples (`signoff sim signoff/montail.toml quad --corner ss --samples 30`, schematic), unless it says otherwise.

## Attempt 1: the first cut scaled 8, 8, 4 and 2 times

We scaled the NAND and the three inverters of the clock path to 8, 8, 4 and 2 times the first cut (NAND 6.72/10.08 um, inverters 3.36/6.72, 5.6/12 and 8/20 um), with the converters unchanged (run of 2026-12-22 at 23:24 on commit 6d1c8d4 with the buffer change).

| figure | mean less 3 sigma | mean plus 3 sigma | sigma |
|---|---|---|---|
| skew_ps (row quad_skew) | -2.50 ps | +2.28 ps | 0.80 ps |
| pin_skew_ps | -4.36 ps | +3.86 ps | 1.37 ps |
| pin_duty_pct | 48.97% | 49.77% | 0.13% |

pin_skew was met with 0.6 ps to spare. pin_duty was missed because the pins ran at 49.5% without mismatch. Centring the duty is described in the note "Duty at the gated pins".

## Attempt 2: a larger output stage

We assumed that the last inverter, whose edge into 100 fF is the slowest, carried most of the spread, and made it 4 times the first cut (16/40 um, later 16/50 um for the duty) with the inverter before it at 8 times. On the same converters with centred duty (run of 2026-12-22 at 23:41) the spread grew instead: pin_skew sigma 1.45 ps (-4.65 and +4.05 ps at 3 sigma), pin_duty sigma 0.31% and +51.21% at 3 sigma. The output stage was not the main term.

## What sets the spread

To compare buffers without the converters we used a scratch deck at ss with sixteen copies of the buffer driven by one ideal 1.6 GHz clock (45 ps edges), each into 100 fF. Each copy draws its own mismatch, so three draws give 48 buffers.

| buffer | delay (ps) | delay sigma (ps) | duty sigma (%) |
|---|---|---|---|
| attempt 1, NAND and three inverters | 167 | 0.635 | 0.152 |
| NAND and one inverter | 88 | 0.286 | 0.070 |

Each stage adds its own delay mismatch, and the tapered chain took 167 ps at ss. Two large stages halve both the delay and its spread.

## Fix

The buffer is now a NAND and one inverter into the pin. The NAND first had 13.44 um nfets in series and a 16 um pfet on clk, and the converter's output stage was doubled (8/22.4 um) to drive it. That load cost quad_skew its margin at a second draw of samples (note "quad_skew at a second draw of samples"), so the NAND now has 10.08 um nfets and a 12 um pfet on clk, the converter's output stage is 6/16.4 um, and the inverter is 10/19 um. The pfet on the NAND's gate input is 2 um, because it is off while the output is enabled.

| figure (quad deck, ss, 30 samples, netlists of commit ecd6c97) | default draw | second draw |
|---|---|---|
| pin_skew_ps at 3 sigma | -3.48 / +3.49 ps | -3.11 / +3.09 ps |
| pin_skew_ps sigma | 1.16 ps | 1.03 ps |
| pin_duty_pct at 3 sigma | 49.25 / 50.63% | 49.16 / 50.66% |

The NAND's gate input was 15 um wide (now 12 um). With the latch's first-cut output inverter the gate node settled late at ss, and the first high pulse after each enable was 46.7% of the period (gate deck, ss, 2026-12-22 at 23:56, commit dc18cab). The latch's output inverter is now 2.1/4.2 um, and the narrowest pulse is 49.9 / 49.4 / 49.8% at tt / ss / ff (gate deck, 2026-12-23, commit ecd6c97).
