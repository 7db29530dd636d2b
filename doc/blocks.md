# Block notes

The VCO and the PFD, pump and filter have notes of their own (doc/vco.md, doc/pfdcp.md). This note covers the other blocks. Every figure here comes from a hand run of the block's bench in benches/ (schematic with estimated wire loads), not from the sign-off run, unless it says otherwise. The earlier hand runs at ss and ff used the kit's ss and ff sections with nominal resistors and capacitors at 1.71 V, 105 °C and 1.89 V, -40 °C. The runs dated 2026-12-22 are `signoff sim` runs of each bench at the configuration's corners, with resistors and capacitors high at ss and low at ff.

## Bias

A beta multiplier (K = 4, 13.4 kΩ, 5 µA) with a start-up kick biases the reference amplifier only. The V-to-I reference drives vdd/4 from a 4 × 100 kΩ divider (5 pF filter) across R_ref with a two-stage amplifier and an lvt nfet follower. R_ref is two 11 kΩ segments of the loop filter's own res_high_po_0p69 geometry, so Icp·R follows the supply alone. Long lvt mirrors give the outputs, and pd turns every current, both dividers and the amplifier off.

vmid comes from a 2 × 100 kΩ divider with a 2 pF filter and a follower (a 56 µm lvt nfet pair with an lvt pfet mirror, a 40 µA tail from the nfet mirror, 2 pF on its output). While vctrl_hold is high the pump's hold gate (a 20 µm lvt nfet and a 40 µm lvt pfet, under 0.3 kΩ at every corner) ties vctrl to vmid, and the loop filter settles through its own 44 kΩ and the follower's output resistance of about 4 kΩ at ss. The follower's tail turns off with the mirror in power-down, and the two divider switches are hvt for their leakage at ff and 105 °C (bias-vmid-hold-gate note).

The bias bench restarts two copies with the filter's capacitors left at 0.35 V and at vdd - 0.35 V and the pump off, closes vctrl_hold at 100 ns, and reads vctrl against vmid_ref, the divider node that the follower copies, so that the follower's drop under the filter's current counts. vmid_settle_ns is the time from the hold's edge after which the worse copy stays within 10 mV (model/vmid.py, which fails when vctrl has not settled by the end of the run), and vmid_error_mv is the worse error 2.56 µs after the hold closes.

| figure (bias bench, schematic) | tt | ss | ff |
|---|---|---|---|
| ib_vco (µA, sink) | 103.3 | 83.7 | 128.9 |
| ib_cp (µA, sink) | 20.65 | 16.72 | 25.80 |
| ib_cml (µA, source) | 102.4 | 83.1 | 127.6 |
| ib_cmp (µA, source) | 10.25 | 8.31 | 12.79 |
| vdd/4 across a copy of R_ref (µA) | 20.45 | 16.60 | 25.47 |
| startup_ns | 32.7 | 51.8 | 10.3 |
| startup after pd (ns) | 105.7 | 147.6 | 33.3 |
| vmid_settle_ns, C1 of 20 pF | 1219.5 | 1750.4 | 848.9 |
| vmid_settle_ns at -40 °C, C1 of 20 pF | 979.7 | 1222.7 | |
| vmid_error_mv at 2.56 µs, C1 of 20 pF | 3.5 | 6.0 | 2.2 |
| vmid less vdd/2 (mV) | -0.01 | 0.11 | -0.51 |
| vmid_settle_ns, C1 of 25 pF | 1512.8 | 2171.9 | 1052.4 |
| vmid_settle_ns at -40 °C, C1 of 25 pF | | 1514.5 | |

Run S1 gave the first six rows. The vmid rows with C1 of 20 pF come from `signoff sim` of the bias bench on the hold gate and follower as drawn (2026-12-23, before C1 grew), and those with 25 pF from run C8 and, at ss and -40 °C, from run B3S of the same tree. At ss the filter's C1 still charges through R and the follower at 2.56 µs, and the remaining error is that current across the follower's output resistance and the hold gate.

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

Two CML latches in a loop with lvt clock pairs of 36 µm, 22.4 µm track and hold pairs, 357 Ω res_high_po loads and 1.4 mA tails (15.4 × the 100 µA diode, because the tails sit 0.3 V below the diode). The divider is drawn, and every bench simulates its extracted layout (doc/quad_div.md). Each converter starts with an nfet pair (16/0.2 µm) with 1.2 kΩ res_high_po loads and a tail resistor of about 0.5 kΩ, so its edge is taken at the differential crossing of the divider's outputs. The pair's drains swing about 0.8 V and are AC coupled through 100 fF into a self-biased inverter on each side (7 kΩ feedback resistor), and the inverter on the inp side drives the output inverter (6/16.4 µm). The other side drives the gates of a dummy output stage of the same size, whose drains sit on the rails, so the preamplifier is loaded alike on both drains and the dummy draws no current. The output stage is 1.5 times its earlier size because it drives the gated buffer's wide NAND input, and its pfet sets the converter's duty (note "Duty at the gated pins"). A larger stage loads the self-biased inverter and spreads the skew (note "quad_skew at a second draw of samples").

Every converter carries the same load. The TSPC divider's input is on ck0, and a tspc_load (a copy of that input inverter with the stage-1 clock gates it drives) is on each of ck90, ck180 and ck270. Each converter also drives its gated buffer's clock input.

With pd high each converter stops its preamplifier's tail, opens its bias loop and clamps its output low. A transmission gate in series with each feedback resistor opens, gp and gn are both pulled to vss, and every stage then rests at a rail (notes "Converter power-down switch in the self-bias loop" and "Converter and buffer leakage with pd high").

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| pd | in | high stops the bias and holds out low |
| inp, inn | in | CML pair from the divider |
| out | out | CMOS clock |

The quad bench (benches/quad_tb.sp) drives the divider from a sine tank of 1.19 V differential at 0.79 V common mode through 50 Ω on each side, with the tail current from the bias block. It loads ck0 with the TSPC divider, the other phases with tspc_load, and every phase with a gated buffer into 100 fF. model/measure.py reads its waveforms. Skew is the mean lag of ck90's rising edges behind ck0's less a quarter period, and the range is the span of tested input frequencies (2.4, 3.2 and 4.2 GHz) that divide by two in quadrature.

| figure (quad bench, schematic, 2026-12-23, commit ecd6c97) | tt | ss | ff |
|---|---|---|---|
| skew at the converter outputs (ps) | -0.009 | -0.038 | -0.001 |
| skew at the gated outputs (ps) | -0.010 | -0.041 | -0.002 |
| duty of the four converter outputs (%) | 49.96 to 49.97 | 50.01 to 50.04 | 49.68 to 49.69 |
| duty of the four gated outputs (%) | 50.15 to 50.16 | 49.95 to 49.97 | 49.79 |
| four converters (mA) | 6.97 | 5.72 | 9.06 |
| divides from (GHz) | 2.4 | 2.4 | 2.4 |
| divides up to (GHz) | 4.2 | 4.2 | 4.2 |

2.4 and 4.2 GHz are the ends of the tested range, not limits found. The divider presents about 85 fF to each tank side at tt (note "CML divider: clock pair headroom at a vdd/2 tank"). The skew without mismatch is now well inside ±3 ps at every corner, where the unequal loads of the first loop gave 3.6 to 4.8 ps at the converters.

Under mismatch every row is met at ss. The quad deck prints skew_ps at the converter outputs, pin_skew_ps from ck0 to ck90 at the gated pins, and pin_duty_pct, the duty of the pin furthest from 50% with its sign, each read from 4 ns, after the converters' bias and the outputs have settled.

| figure (quad deck, ss, 30 samples, schematic, 2026-12-23, netlists of commit ecd6c97) | sigma | mean less and plus 3 sigma | range over the samples |
|---|---|---|---|
| skew_cml_ps (CML outputs) | 0.47 ps | | -1.29 to +0.80 ps |
| skew_ps (row quad_skew) | 0.80 ps | -2.48 and +2.28 ps | -1.77 to +1.31 ps |
| pin_skew_ps (row pin_skew) | 1.16 ps | -3.48 and +3.49 ps | -2.00 to +1.96 ps |
| pin_duty_pct (row pin_duty) | 0.23% | 49.25 and 50.63% | 49.67 to 50.49% |
| skew_ps, second draw (`--seed 2`) | 0.94 ps | -2.76 and +2.87 ps | -1.54 to +2.70 ps |
| pin_skew_ps, second draw | 1.03 ps | -3.11 and +3.09 ps | -2.11 to +1.84 ps |
| pin_duty_pct, second draw | 0.25% | 49.16 and 50.66% | 49.58 to 50.38% |

The buffers sized for matching took the pins' skew sigma from 5.2 to about 1.1 ps. quad_skew keeps only 0.13 ps at the second draw, and the converters' own spread now sets it. The converters keep their preamplifier current, because a cut of 0.63 mA left quad_skew only 0.24 ps from its limit (note "Converter current against the skew rows"). The sizing attempts are in the notes "Gated buffer sizing for I to Q skew at the pins", "Duty at the gated pins" and "quad_skew at a second draw of samples".

One run of the deck takes about 11 CPU seconds at ss and 15 s at tt and ff on this machine, so the 30 samples of the mismatch rows take about 5.5 CPU minutes (2026-12-23, counted over the signoff sim process).

## TSPC divide-by-16

An input inverter, four TSPC stages with qb fed back as d, and a two-inverter output driver. It has no reset, and it divides by exactly 16 from all-low, all-high, mixed and mid-supply starts and from a supply ramp. It divides at 2.0 GHz at ss (5.0 GHz is the highest tried that still divided there), with 50.2 to 50.4% duty and 84 to 89 µA at 1.6 GHz.

The divider has a pd input (ports vdd, vss, pd, clk, out). In power-down its clock is held low, and pd pins the dynamic nodes that would otherwise float to mid-rail (note "TSPC divider with its clock stopped"). With the pins in place the tspc bench (schematic, 2026-12-22) still divides by exactly 16 from every start state, from the supply ramp and at 2.0 GHz.

| figure (tspc bench, 1.6 GHz) | tt | ss | ff |
|---|---|---|---|
| duty (%) | 50.2 | 50.4 | 50.2 |
| current (µA) | 87.4 | 85.9 | 88.7 |

## Gated output buffer

Each output has two clearable flip-flops clocked by its own phase, a latch transparent while the clock is low, and a NAND with one inverter into 100 fF. pd holds both flip-flops cleared. The clock path is sized for matching, since every stage adds its own delay spread. The NAND has 10.08 µm nfets in series and a 12 µm pfet on clk, and the inverter is 10/19 µm, where the first cut had a near-minimum NAND and three tapered inverters. The pfet on the NAND's gate input is 2 µm, because it is off while the output is enabled. The latch's output inverter (2.1/4.2 µm) drives the NAND's wide gate input early enough in the low phase. Each output draws 0.60 mA at 1.6 GHz into 100 fF at tt, and 0.08 mA while disabled with its clock running.

The gate bench takes its clock from a converter, fed like the divider's outputs (0.36 V differential peak at 1.55 V through 500 Ω) and loaded with a tspc_load, where run S1 used a 40 ps pulse through 50 Ω. The converter's own duty reaches the buffer.

| narrowest pulse over 16 enable phases (% of period) | tt | ss | ff |
|---|---|---|---|
| run S1, pulse clock | 49.5 | 49.7 | 48.9 |
| gate bench with the converter, schematic, 2026-12-22 | 49.2 | 46.7 | 49.6 |
| gate bench with the attempt 3 converter, schematic, 2026-12-22 | 48.7 | 48.3 | 48.3 |
| gate bench, buffer sized for matching, schematic, 2026-12-23, commit ecd6c97 | 49.9 | 49.4 | 49.8 |

One run of the gate bench takes about 20 CPU seconds.

## Power by block

The power bench (model/power_bench.py) runs the whole PLL in lock at tt with every output enabled into 100 fF, as the loop bench's pre-runs set it up. It builds a copy of the top in which the vdd pin of every instance has a net of its own, fed from vdd through a 0 V source, and averages each source's current over the last four reference periods. The bench fails if the blocks do not sum to the supply's total within 1%.

| block (power bench, tt, schematic, run C8) | mW |
|---|---|
| bias | 0.43 |
| VCO | 8.19 |
| comparator | 0.18 |
| CML quadrature divider | 3.77 |
| four converters | 12.40 |
| TSPC divider and three tspc_load | 0.30 |
| PFD | 0.24 |
| charge pump | 0.87 |
| four gated buffers | 4.34 |
| total (row power_typical, at most 36 mW) | 30.72 |

The converters take 40% of the total, because their preamplifiers keep the current that quad_skew needs. The total is 1.5 mW above the 29.26 mW of run C6, which had the first-cut buffers and the converters' smaller output stage, and the vmid follower's larger tail adds 0.04 mW to the bias. The run took 383 CPU seconds in run C8.

## Power-down

The pd bench (benches/pd.sp) holds pd high on the whole PLL, with the controls of the first sequencer step, the reference running and every output loaded, and averages the supply current over four reference cycles. The row allows 50 µA.

pd clamps the tank to vss through two 1 µm nfets in vco_core, which turns off the nfet pair and the comparator's detector and replica. The VCO's banks and varactor ladder hang from an hvt header that pd opens, the bias block's divider switches are hvt, and the PFD, the converters (both gates clamped low) and the buffers have their own pd paths (notes pd-hot-leakage, vco-pd-current, pfdcp-pd-current and conv-pd-leakage). The deck also carries a metered copy of the top with one supply per block, and it stops before printing if the blocks' sum differs from the top's by more than 1%.

| figure (pd bench, schematic) | tt | ss | ff | ff, 105 °C |
|---|---|---|---|---|
| supply_ua | 0.080 | 0.885 | 0.014 | 41.64 |
| VCO | | | | 15.51 |
| converters | | | | 7.17 |
| PFD | | | | 8.49 |
| gated buffers | | | | 6.65 |
| pump | | | | 1.69 |
| comparator | | | | 1.02 |
| other blocks | | | | 1.12 |

The supply figures at tt, ss and ff come from run C8. At ff and 105 °C run C8 stopped on an operating-point error (pd-varactor-cosh note), so that column comes from `signoff sim` of the pd bench after the fix (2026-12-23), which gave the same figures at the three corners. At ff and 105 °C the VCO's share is the lvt tail mirror's leakage through the pfet pair into the clamps, which the clamp does not stop, and the PFD's is ordinary leakage of off devices in its reset path.
