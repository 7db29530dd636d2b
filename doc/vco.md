# VCO

The VCO is the complementary p-n class-B oscillator with a resonator at 2f0 in each common-source node, as in "Analysis and Design of a 195.6dBc/Hz Peak FoM P-N Class-B Oscillator with Transformer-Based Tail Filtering", Section III-B (Fig. 3b). We use two separate tail coils, not the paper's transformer. The core runs at the edge of the voltage-limited regime, where the tuned tail resonators raise the amplitude over the plain current-biased tail, and a 3-bit trim sets its current. All figures below are schematic simulations with estimated wire loads.

## Structure

| cell | file | contents |
|---|---|---|
| vco | spice/vco.spice | assembly of the cells below and the three coils |
| vco_core | spice/vco_core.spice | nfet_01v8 and pfet_01v8 cross-coupled pairs, tail mirror with its core-current trim, Ctop, fallback switches |
| vco_bank | spice/vco_bank.spice | 5-bit binary MIM bank with NMOS switches, fixed MIM |
| vco_varactor | spice/vco_varactor.spice | three AC-coupled cap_var_lvt slices on a res_high_po tap ladder |
| tail_bank_n, tail_bank_p | spice/tail_bank_n.spice, spice/tail_bank_p.spice | fixed MIM and 3-bit MIM bank on each common-source node |
| coil_main, coil_tail | spice/coil_main.spice, spice/coil_tail.spice | pi models of L1 (2.0 nH differential) and L2n, L2p (0.6 nH) |

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| vctrl | in | tuning voltage, pump window 0.35 V to vdd - 0.35 V |
| ib_vco | in | 100 uA sunk by the bias block from the mirror diode |
| band0 to band4 | in | main band; a higher code adds capacitance and lowers f |
| tail0 to tail2 | in | tail-bank code 0 to 7; a higher code adds capacitance |
| fallback | in | high shorts both tail coils |
| cur0 to cur2 | in | core-current trim; a higher code adds current |
| outp, outn | out | tank |

## Design

- The tail mirror is pfet_01v8_lvt at L = 1 um in units of 80 um, one unit for the 100 uA diode. The base has 24 units, and cur0, cur1 and cur2 add 4, 8 and 16 units, so the core gets 24 to 52 times the reference current. Each trim bit switches the gates of its own segment between the diode and vdd, so no switch carries core current. The units run at half the current density of the first core, because at ss the first mirror had only 0.25 V across it at the top code and lost current.
- The NMOS pair is 48 um wide, twice the first core's, which lowers the tank common mode and leaves the tail source more headroom.
- Calibration picks the core current with the comparator's stress-safe level, so the trim covers the spread of the V-to-I reference (ff gives about 1.22 times the tt current) while no corner runs into the stress limit.
- L2n runs from the NMOS sources to vss, L2p from the PMOS sources to the Ctop node (5 pF MIM). Each tail bank is a fixed MIM and three binary bits of about 70 fF (NMOS node) and 90 fF (PMOS node) a unit. Both are centred on the running 2f0 near code 3.5 at tt, found from the phase of the tail node's 2f0 voltage against the 2f0 current into its resonator in a transient. The end codes detune each resonator well outside its bandwidth.
- The switches of the band bank and both tail banks are driven through an nfet follower, so an on switch sees about vdd - vt on its gate. With the full supply on the gate, the drain's swing below ground put the switch at 1.98 V at ff.
- Bank switch drains are held at vdd/2 through 200 kohm dividers while off, so that no junction forward-biases.
- The varactor taps are 0.68, 1.06 and 1.35 V at tt (the top one at 0.75 vdd, set by the top slice's stress at ff), each with a 4 pF MIM capacitor so that a gate's charge settles through its own 50 kohm feed (about 17 ns), not through the ladder. The ladder is res_high_po 1.41 um wide (about 46 kohm, 40 uA) so that the taps themselves settle quickly.
- The fallback input closes an NMOS switch across L2n and a PMOS switch across L2p. The NMOS switch's gate has a 0.5 pF MIM capacitor, which stops the tail swing from lifting it above vdd.

## Results

The figures below are from the `vco` bench, run with `signoff sim` on a private configuration on 2026-12-22 (schematic, runs ending at 01:47 for tt, 01:58 for ss, 02:08 for ff). The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, res and cap high) and ff (1.89 V, -40 C, res and cap low).

| figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency in tail mode, band 31 at vctrl 0.35 V (GHz) | 2.7137 | 2.5964 | 2.8561 |
| highest frequency in tail mode, band 0 at vdd - 0.35 V (GHz) | 3.4477 | 3.3547 | 3.5718 |
| lowest frequency in fallback (GHz) | 2.7039 | 2.6002 | 2.8332 |
| highest frequency in fallback (GHz) | 3.4670 | 3.3639 | 3.5940 |
| least overlap of adjacent bands in tail mode (% of a step) | 51.7 | 27.5 | 73.4 |
| least overlap in fallback (% of a step) | 40.3 | 27.5 | 48.8 |
| band below the least overlap, both modes (simulated pair) | 15 | 15 | 15 |
| band found in fallback at cur 0 | 10 | 6 | 14 |
| calibrated cur code | 7 | 7 | 2 |
| calibrated tail code | 3 | 3 | 3 |
| calibration ended in fallback | 0 | 0 | 0 |
| amplitude in fallback (V diff peak) | 1.6845 | 1.4353 | 1.7228 |
| tail gain at the calibrated code (%) | 4.17 | 0.69 | 8.81 |
| largest terminal voltage, tail mode (V) | 1.932 | 1.835 | 1.931 |
| largest terminal voltage, fallback (V) | 1.894 | 1.818 | 1.921 |
| NMOS tail phase at 2f0, calibrated code (deg) | 31.3 | -0.3 | 56.8 |
| PMOS tail phase at 2f0, calibrated code (deg) | 12.7 | -14.5 | 44.8 |
| final band in the calibrated mode | 8 | 5 | 14 |
| its frequency at vmid (GHz) | 3.2035 | 3.1913 | 3.1958 |
| KVCO at vmid - 0.35 V (MHz/V) | 45.9 | 52.8 | 39.5 |
| KVCO at vmid (MHz/V) | 51.2 | 44.5 | 49.3 |
| KVCO at vmid + 0.35 V (MHz/V) | 31.0 | 22.1 | 36.6 |
| oscillator starts | 36 | 36 | 36 |
| CPU seconds of the bench | 786.7 | 687.4 | 739.3 |

Every VCO row of the specification is met at all three corners: coverage of 3.12 to 3.28 GHz in both modes, at least 20% overlap, at most 1.95 V on any device terminal pair and a tail gain above zero. The thinnest margins are at ss, with the top of the bank 2.3% above 3.28 GHz and 27.5% overlap at the MSB step (bands 15 and 16), and at ff, where the stress-safe level stops the trim at cur 2 with 1.931 V. The tail gain is +0.69% at ss, where the core is close to current-limited even at the top code, and +8.81% at ff.

Amplitude (V diff peak) against tail code at the calibrated cur, at the band found in fallback, vctrl at vmid:

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | fallback |
|---|---|---|---|---|---|---|---|---|---|
| tt, cur 7 | 1.7716 | 1.7665 | 1.7607 | 1.7548 | 1.7486 | 1.7422 | 1.7356 | 1.7299 | 1.6845 |
| ss, cur 7 | 1.4520 | 1.4492 | 1.4470 | 1.4452 | 1.4436 | 1.4421 | 1.4408 | 1.4399 | 1.4353 |
| ff, cur 2 | 1.8876 | 1.8850 | 1.8803 | 1.8745 | 1.8665 | 1.8580 | 1.8495 | 1.8407 | 1.7228 |

Amplitude and largest terminal voltage at tail code 4 for each cur code the search tried:

| corner | cur code | amplitude (V diff peak) | largest terminal voltage (V) |
|---|---|---|---|
| tt | 4 | 1.6345 | 1.875 |
| tt | 5 | 1.6832 | 1.896 |
| tt | 6 | 1.7201 | 1.911 |
| tt | 7 | 1.7486 | 1.922 |
| ss | 4 | 1.3119 | 1.765 |
| ss | 5 | 1.3654 | 1.789 |
| ss | 6 | 1.4085 | 1.811 |
| ss | 7 | 1.4436 | 1.827 |
| ff | 2 | 1.8665 | 1.927 |
| ff | 3 | 1.9328 | 1.960 |
| ff | 4 | 1.9785 | 2.007 |
| ff | 5 | 2.0116 | 2.041 |

![Tuning curves at tt in both modes](plots/tuning_tt.png)

The plot is made by `python3 -m model.plot_tuning` from the vco.json of the tt run ending 01:47. Each line joins one band's ends at 0.35 V and vdd - 0.35 V from the bank fit (the checked pair is simulated), and the dots are the simulated KVCO points.

## Calibration in the bench

The `vco` bench (model/vco_bench.py, run by signoff at each corner) repeats the control logic's amplitude calibration on the transistor VCO with its real loads: the bias block, the comparator, the quadrature divider and four converters, each output loaded as in the loop bench. It takes the comparator's 128 levels and its stress-safe code from the comparator's model (model/comparator.py) at the corner's supply.

1. Band search in fallback at cur 0, at vmid: the band nearest 3.2 GHz.
2. Core current at tail code 4: the highest code whose amplitude stays under the stress-safe level, found from the preset code upwards or downwards.
3. Fallback level L_fb by a binary search of the levels, then every tail code against L_fb plus one fine step. The middle of the longest run of passing codes wins (the lower middle for an even run, the lower run on a tie). No passing code means fallback.
4. Stress check of the chosen mode against the stress-safe level, lowering cur and repeating step 3 when it trips.
5. Final band in the chosen mode, nearest 3.2 GHz at vmid.

The tail gain is the amplitude at the calibrated code over the fallback amplitude at the same cur and band. The stress is the largest voltage between any two terminals of any kit device in the VCO over the measured cycles, in the calibrated tail code and in fallback, at the calibration band and the final band. The tail phases are those of each tail node's 2f0 voltage against the 2f0 current into its resonator (coil, tail bank and wire), by Fourier projection over whole cycles. A positive phase means the resonator sits above 2f0.

Coverage is taken at the calibrated cur and tail code at both ends of the pump window (0.35 V and vdd - 0.35 V). The binary bank is fitted in 1/f^2 from bands 0, 1, 2, 4, 8 and 16 at the top of the window, with bands 0 and 31 at the window's ends in each mode. In each mode the adjacent pair whose fitted overlap is least is then simulated at the two ends that set its overlap, and the overlap printed is the least over the fitted pairs with that pair's simulated values. The bench prints which pair it checked. KVCO is the slope over 0.2 V centred on vmid and on vmid +- 0.35 V at the final band.

Each oscillator start runs 10.5 ns (8 ns of settling) where amplitude, stress or phase is read, and 7.5 ns where only the frequency is read, with 50 steps a cycle (trap). Two ngspice sessions run at once, each starting the oscillator for several settings in turn. In a 20 ns run at tt (band 10, cur 5, a 0.35 V kick, plain ngspice) the frequency rose by 0.44 MHz from 5 ns to 16 ns and the amplitude fell by 0.5% from 7 ns to 16 ns, so fallback and tail amplitudes are always compared at equal times.

## Open items

- KVCO droops away from vmid (see the table above). It lies within 55 MHz/V +- 10% only at vmid at tt, and falls to 22 to 37 MHz/V at vmid + 0.35 V. The top varactor tap cannot rise while the top slice's gate to the substrate sets the stress, so the model must take KVCO at its real lock point from its own block runs.
- With pd high the VCO draws about 79 uA (tt), over the 50 uA that the whole PLL may draw, because its bank and varactor bias dividers stay on. The VCO has no pd port yet.
- Amplitude against tail code falls from code 0 to code 7 with no top, so calibration picks the middle of the passing run, not the tuned code. The bench prints both tail phases at the chosen code.
- The runs in the table started their band and current searches from interim presets and took 11 to 13 CPU-minutes a corner on a shared, loaded machine. With the calibrated codes now in model/presets.py, a rerun at tt (ending 02:15) gave the same figures in 33 starts and 361.2 CPU seconds. ss and ff have not been rerun that way.
- The varactor ladder was then widened to 1.41 um (same lengths, a quarter of the resistance) to shorten the taps' settling after start-up, which the whole-PLL runs showed as a drift of about 4 MHz over 120 ns. A tt rerun after that change (ending 02:21) gave the same figures within 0.1 in the last digit shown (overlap 51.6% in tail mode, 1.893 V in fallback, KVCO 45.9, 51.1 and 31.0 MHz/V) in 33 starts and 481.6 CPU seconds. ss and ff were not rerun after it, and no run here has measured the drift itself since.

Each design failure met on the way, with its cause and fix, has its own short note among the design notes.

## Coils

benches/coil_q.sp resonates each coil with an ideal capacitor and reads Q from the -3 dB bandwidth. The series resistor's temperature coefficient of 1.28e-3/K sets the spread.

| temperature | Q of L1 at 3.2 GHz | Q of L2 at 6.4 GHz |
|---|---|---|
| -40 C | 12.03 | 12.03 |
| 27 C | 11.00 | 11.00 |
| 105 C | 10.01 | 10.00 |
