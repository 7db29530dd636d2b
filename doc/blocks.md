# Block notes

The VCO and the PFD, pump and filter have notes of their own (doc/vco.md, doc/pfdcp.md). This note covers the other blocks. Every figure here comes from a hand run of the block's bench in benches/ (schematic with estimated wire loads), not from the sign-off run, unless it says otherwise. The hand runs at ss and ff used the kit's ss and ff sections with nominal resistors and capacitors at 1.71 V, 105 °C and 1.89 V, -40 °C.

## Bias

A beta multiplier (K = 4, 13.4 kΩ, 5 µA) with a start-up kick biases the reference amplifier only. The V-to-I reference drives vdd/4 from a 4 × 100 kΩ divider (5 pF filter) across R_ref with a two-stage amplifier and an lvt nfet follower. R_ref is two 11 kΩ segments of the loop filter's own res_high_po_0p69 geometry, so Icp·R follows the supply alone. Long lvt mirrors give the outputs, and pd turns every current, both dividers and the amplifier off.

| figure (benches/bias_tb.sp, sign-off run S1) | tt | ss | ff |
|---|---|---|---|
| ib_vco (µA, sink) | 103.3 | 83.7 | 128.9 |
| ib_cp (µA, sink) | 20.65 | 16.72 | 25.80 |
| ib_cml (µA, source) | 102.4 | 83.1 | 127.6 |
| ib_cmp (µA, source) | 10.25 | 8.31 | 12.79 |
| vdd/4 across a copy of R_ref (µA) | 20.45 | 16.60 | 25.47 |
| startup_ns | 32.7 | 51.8 | 10.3 |

The sign-off corners move res_high_po by about ±20%, and every block current follows it, as intended for Icp·R. The VCO's core current and amplitude therefore move too (about -19% at ss and +25% at ff), which the VCO stress row must allow for once its bench exists. The amplifier's phase margin is 86 to 89° at the three corners (scratch AC deck).

## Amplitude comparator

An lvt nfet peak detector on the tank is compared by a pfet-input StrongARM with a threshold from a res_high_po string hung on a replica detector, which is biased at the tank's common mode. Transmission gates pick one of four taps. A NOR latch holds ok between strobes.

| level | trip at tt (V diff peak) | share of 1.35 V |
|---|---|---|
| 0 | 0.810 | 60.0% |
| 1 | 1.013 | 75.0% |
| 2 | 1.173 | 86.9% |
| 3 | 1.349 | 99.9% |

The trips move by less than 5% at ss and ff. A decision takes at most 1.02 ns after the strobe (ss). The threshold needs 100 to 160 ns to settle after a level change, which the 16-cycle wait of calibration covers. The levels are those of the plan, and they cannot find a tuned tail code (doc/design_review.rst, case 11).

## CML quadrature divider and converters

Two CML latches in a loop with lvt clock pairs of 36 µm, 16 µm track and hold pairs, 500 Ω res_high_po loads and 1.0 mA tails (11 × the 100 µA diode, because the tails sit 0.3 V below the diode). Each converter AC-couples both sides through 50 fF into a self-biased inverter with a 21 kΩ feedback resistor, then squares the edges with a second stage and weak cross-coupled keepers.

| figure (benches/quad_tb.sp, 3.2 GHz in) | tt | ss | ff |
|---|---|---|---|
| ck0 duty (%) | 50.4 | 51.8 | 49.5 |
| divider current (mA) | 2.02 | 2.00 | 2.04 |
| four converters (mA) | 1.30 | 1.18 | 1.56 |
| lowest input divided (GHz) | 0.9 | 0.75 | 1.05 |
| highest input divided (GHz) | 9.0 | 7.5 | 11.0 |
| load on each tank side (fF) | 85 | 88 | 81 |

Under mismatch (30 samples at ss) the skew between ck90 and ck0 is 7.3 ps at 3 sigma in run S1, set almost wholly by the converters; at the divider's own outputs it is 1.4 ps. The quad_skew row is unmet and pending.

## TSPC divide-by-16

An input inverter, four TSPC stages with qb fed back as d, and a two-inverter output driver. It has no reset, and it divides by exactly 16 from all-low, all-high, mixed and mid-supply starts and from a supply ramp. It divides at 2.0 GHz at ss (5.0 GHz is the highest tried that still divided there), with 50.2 to 50.4% duty and 84 to 89 µA at 1.6 GHz.

## Gated output buffer

Each output has two clearable flip-flops clocked by its own phase, a latch transparent while the clock is low, a NAND and a three-stage tapered driver for 100 fF. pd holds both flip-flops cleared. In run S1 the narrowest output pulse over 16 enable phases is 49.5% (tt), 49.7% (ss) and 48.9% (ff) of the period. Each output draws 0.51 mA at 1.6 GHz into 100 fF, and 0.07 mA while disabled with its clock running.
