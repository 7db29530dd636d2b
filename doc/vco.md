# VCO

The VCO is the complementary p-n class-B oscillator with a resonator at 2f0 in each common-source node, as in "Analysis and Design of a 195.6dBc/Hz Peak FoM P-N Class-B Oscillator with Transformer-Based Tail Filtering", Section III-B (Fig. 3b). We use two separate tail coils, not the paper's transformer. All figures below are schematic simulations with estimated wire loads.

## Structure

| cell | file | contents |
|---|---|---|
| vco | spice/vco.spice | assembly of the cells below and the three coils |
| vco_core | spice/vco_core.spice | nfet_01v8 and pfet_01v8 cross-coupled pairs, tail mirror, Ctop, fallback switches |
| vco_bank | spice/vco_bank.spice | 5-bit binary MIM bank with NMOS switches, fixed MIM |
| vco_varactor | spice/vco_varactor.spice | three AC-coupled cap_var_lvt slices on a res_high_po tap ladder |
| tail_bank_n, tail_bank_p | spice/tail_bank_n.spice, spice/tail_bank_p.spice | fixed MIM and 3-bit MIM bank on each common-source node |
| coil_main, coil_tail | spice/coil_main.spice, spice/coil_tail.spice | pi models of L1 (2.0 nH differential) and L2n, L2p (0.6 nH) |

Port order of `vco`: vdd vss vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback outp outn.

## Design

- The core runs from a 24x pfet_01v8_lvt mirror (L = 1 um) of the 100 uA that the bias block sinks from the diode at ib_vco (0.76 V below vdd). The tail source keeps about 0.38 V of headroom and delivers 2.25 mA. The tank common mode sits at 0.75 V, because the weak pfet_01v8 needs most of the remaining supply.
- L2n runs from the NMOS sources to vss, L2p from the PMOS sources to the Ctop node (5 pF MIM). In an AC test at the operating point, both tail resonators have zero phase at 6.4 GHz between codes 3 and 4, and each spans about 6.0 to 6.9 GHz over codes 0 to 7.
- The fallback input closes an NMOS switch across L2n (about 13 ohm) and a PMOS switch across L2p (about 20 ohm).
- Bank switch drains are held at vdd/2 through 200 kohm dividers while off, so that no junction forward-biases and no switch sees more than 1.95 V.
- The varactor taps are 0.70, 1.10 and 1.40 V. Each slice is centred at a different vctrl, so KVCO stays flat over 0.55 to 1.25 V. The wells of all slices sit on vctrl, so vctrl carries the varactors' 2f0 common-mode current.

## Results at typical (tt, 1.8 V, 27 C)

The testbench is benches/vco_tb.sp with the load of the divider clock pairs and the comparator input on the tank. Every run is 40 ns with the figures taken over the last 10 ns. One run takes 6 s of CPU, of which about 2.5 s is model loading. A 100 ns run at band 13 reads 0.56 MHz below the 40 ns run, so the bias networks have settled well enough for frequency and KVCO.

| band | mode | vctrl 0.55 V (GHz) | vctrl 0.9 V (GHz) | vctrl 1.25 V (GHz) | amplitude at 0.9 V (V peak diff) |
|---|---|---|---|---|---|
| 0 | tail, code 4 | 3.588 | 3.612 | 3.636 | 1.42 |
| 16 | tail, code 4 | 3.101 | 3.119 | 3.138 | 1.16 |
| 31 | tail, code 4 | 2.770 | 2.783 | 2.798 | 0.99 |
| 0 | fallback | 3.585 | 3.610 | 3.635 | 1.41 |
| 16 | fallback | 3.102 | 3.119 | 3.136 | 1.23 |
| 31 | fallback | 2.786 | 2.799 | 2.812 | 1.06 |

| figure | value |
|---|---|
| KVCO at 3.20 GHz (band 13), vctrl 0.8 to 1.0 V | 56.6 MHz/V |
| KVCO over 0.175 V steps from 0.55 to 1.25 V, band 13 | 54.0 to 57.0 MHz/V |
| band step at vctrl 0.9 V (bands 0-1, 12-13, 15-16, 16-17, 30-31) | 35.6, 28.4, 27.2, 26.2, 19.0 MHz |
| bank LSB from the AC bank test | 21.3 fF differential |
| amplitude at 3.20 GHz, tail code 4 and fallback | 1.19 V and 1.25 V |
| current from vdd (core, mirror diode, ladders) | 2.38 to 2.43 mA |
| largest terminal voltage (stress_v) | 1.81 V |

The amplitude is below the 1.35 V of the plan. The core gets 2.25 mA, and the bank and varactors pull the tank Q from 11.6 (coil alone near 3.37 GHz) to 9.9 in a passive AC test.

Amplitude against tail code at band 16 and vctrl 0.9 V:

| tail code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | fallback |
|---|---|---|---|---|---|---|---|---|---|
| amplitude (V) | 1.167 | 1.164 | 1.163 | 1.162 | 1.162 | 1.164 | 1.167 | 1.170 | 1.231 |
| frequency (GHz) | 3.1110 | 3.1126 | 3.1145 | 3.1166 | 3.1192 | 3.1215 | 3.1239 | 3.1260 | 3.1191 |

Going from tail mode (code 4) to fallback at the same band and vctrl shifts the frequency by -2.0 MHz at band 0, -4.4 MHz at band 13, -0.1 MHz at band 16 and +15.6 MHz at band 31. Each tail code moves the frequency by about 2 MHz.

## Corners

We ran each corner once, with the kit's ss and ff sections (MIM at nominal).

| corner | mode | lowest f, band 31 at 0.55 V (GHz) | highest f, band 0 at 1.25 V (GHz) | KVCO band 13 (MHz/V) | amplitude band 16 (V) | stress_v (V) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 105 C | tail | 2.777 | 3.624 | 56.3 | 0.98 | 1.74 |
| ss, 1.71 V, 105 C | fallback | 2.789 | 3.616 | | 1.05 | 1.74 |
| ff, 1.89 V, -40 C | tail | 2.768 | 3.643 | 55.0 | 1.33 | 1.89 |
| ff, 1.89 V, -40 C | fallback | 2.782 | 3.653 | | 1.37 | 1.89 |

The 3.12 to 3.28 GHz window lies inside the range in both modes at both corners. At ff the largest swing-driven pair is 1.86 V, across the top varactor slice's gate and the substrate. The supply itself (1.89 V) sets stress_v.

## Coils

benches/coil_q.sp resonates each coil with an ideal capacitor and reads Q from the -3 dB bandwidth. The series resistor's temperature coefficient of 1.28e-3/K sets the spread.

| temperature | Q of L1 at 3.2 GHz | Q of L2 at 6.4 GHz |
|---|---|---|
| -40 C | 12.03 | 12.03 |
| 27 C | 11.00 | 11.00 |
| 105 C | 10.01 | 10.00 |
