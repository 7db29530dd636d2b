# VCO

The VCO is the complementary p-n class-B oscillator with a resonator at 2f0 in each common-source node, as in "Analysis and Design of a 195.6dBc/Hz Peak FoM P-N Class-B Oscillator with Transformer-Based Tail Filtering", Section III-B (Fig. 3b). We use two separate tail coils, not the paper's transformer. The core runs at the edge of the voltage-limited regime, where the tuned tail resonators raise the amplitude over the plain current-biased tail, and a 3-bit trim sets its current. All figures below are schematic simulations with estimated wire loads.

## Structure

| cell | file | contents |
|---|---|---|
| vco | spice/vco.spice | assembly of the cells below and the three coils |
| vco_core | spice/vco_core.spice | nfet_01v8 and pfet_01v8 cross-coupled pairs, tail mirror with its core-current trim, Ctop, fallback switches, pd header of the bias rail |
| vco_bank | spice/vco_bank.spice | 5-bit binary MIM bank with NMOS switches, whose gates native followers drive, fixed MIM |
| vco_varactor | spice/vco_varactor.spice | four AC-coupled cap_var_lvt slices on a res_high_po tap ladder |
| tail_bank_n, tail_bank_p | spice/tail_bank_n.spice, spice/tail_bank_p.spice | fixed MIM and 3-bit MIM bank on each common-source node |
| coil_main, coil_tail | spice/coil_main.spice, spice/coil_tail.spice | pi models of L1 (2.0 nH differential) and L2n, L2p (0.6 nH) |

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| pd | in | high cuts every bias current of the VCO and clamps the tank to vss |
| vctrl | in | tuning voltage, pump window 0.35 V to vdd - 0.35 V |
| ib_vco | in | 100 uA sunk by the bias block from the mirror diode |
| band0 to band4 | in | main band; a higher code adds capacitance and lowers f |
| tail0 to tail2 | in | tail-bank code 0 to 7; a higher code adds capacitance |
| fallback | in | high shorts both tail coils |
| cur0 to cur2 | in | core-current trim; a higher code adds current |
| outp, outn | out | tank |

## Design

- The tail mirror is pfet_01v8_lvt at L = 1 um in units of 80 um, one unit for the 100 uA diode. The base has 28 units, and cur0, cur1 and cur2 add 4, 8 and 16 units, so the core gets 28 to 56 times the reference current. The base was 24 units until cur 0 in fallback fell under the comparator's level 0 at ss (see the note on level 0 at ss). Each trim bit switches the gates of its own segment between the diode and vdd, so no switch carries core current. The units run at half the current density of the first core, because at ss the first mirror had only 0.25 V across it at the top code and lost current.
- The NMOS pair is 48 um wide, twice the first core's, which lowers the tank common mode and leaves the tail source more headroom.
- Calibration picks the core current with the comparator's stress-safe level, so the trim covers the spread of the V-to-I reference (ff gives about 1.22 times the tt current) while no corner runs into the stress limit.
- L2n runs from the NMOS sources to vss, L2p from the PMOS sources to the Ctop node (5 pF MIM). Each tail bank is a fixed MIM and three binary bits of about 70 fF (NMOS node) and 90 fF (PMOS node) a unit. The fixed MIMs (8.5 um and 8.0 um square) put the top of the settled amplitude against tail code at codes 2 to 4 at every corner. The pair's own capacitance and the off fallback switch sit on each tail node too, so centring on the phase against the resonator's current alone (as first done) left the top below code 0. The end codes detune each resonator well outside its bandwidth.
- Each switch of the band bank is driven through a native nfet follower (nfet_03v3_nvt, threshold near 0.1 V), fed from vdd_bias through a 1 um pfet only while its bit is on, since a native with its gate at 0 still conducts. An on switch's gate sits at about 1.53 V at ss, 1.71 V and -40 C and at most about 1.83 V at ff, 1.89 V and 105 C (DC deck of the follower and its load). The full supply on the gate put the switch at 1.98 V at ff, because its drain swings below ground, and a standard nfet follower left 0.79 V at ss, 1.71 V and -40 C, where the bands with bit 3 or 4 on did not start (notes vco-switch-gate-stress and vco-bank-switch-cold).
- The tail banks' switches are driven through standard nfet followers, so an on switch sees about vdd - vt. Native followers there added about 0.015 V of amplitude in tail mode at ss, 1.71 V and -40 C.
- Bank switch drains are held at vdd/2 while off, so that no junction forward-biases. Each divider scales with its bit's capacitance (10 kohm for bit 4 up to 100 kohm for bit 0), so an off drain settles in about 7 ns after the first cycles of a start pull it down. The inverter above each divider scales with it. With every bit off the dividers draw about 360 uA at tt.
- The varactor taps are 0.68, 1.06, 1.26 and 1.38 V at tt (0.376, 0.591, 0.70 and 0.77 vdd). Slice 0 (vm 48) sets KVCO below vmid and slice 1 (vm 13 on a large coupling capacitor, so its gate swings with most of the tank) adds a nearly even slope over the whole window. Slices 2 and 3 are small (vm 24 and 60 on 7 um and 8 um coupling capacitors), so KVCO does not peak at vmid and the top of the window keeps some slope. Every gate reaches its tap plus its share of the swing, so the two upper taps are set by the gate-to-substrate stress at 1.89 V and -40 C with the ss process. The varactor is kept this small because vctrl sees each slice's whole gate-to-well capacitance through its feed, and that load sets the loop's peaking (see the note on KVCO over the lock window). The ladder is res_high_po 5.64 um wide (about 160 uA at tt), the gates are fed through 20 kohm, and the taps carry no capacitors, so a gate's charge settles through its feed and the ladder in about 9 ns.
- The banks and the varactor ladder take their bias from a local rail, vdd_bias, through a 560 um hvt PMOS header in vco_core. pd high turns it off, and with it every divider, follower and the ladder. The header drops under 4 mV.
- pd also clamps the tank to vss through two 1 um nfets, which turns off the nfet pair and the comparator's followers. The lvt tail mirror still leaks about 16 uA through the pfet pair into the clamps at ff and 105 C.
- The fallback input closes an NMOS switch across L2n and a PMOS switch across L2p. The NMOS switch's gate has a 0.5 pF MIM capacitor, which stops the tail swing from lifting it above vdd.

## Results

The figures below are from the `vco` bench in run NB1, `signoff run signoff/montail.toml` on a clean clone of the commit that gave the band bank its native followers (2026-12-24, from 15:40 UTC, 8 cores shared with the rest of the sign-off). All are schematic simulations with the extracted divider and estimated wire loads. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, res and cap high) and ff (1.89 V, -40 C, res and cap low).

| figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency in tail mode (GHz) | 2.7026 | 2.5721 | 2.8493 |
| highest frequency in tail mode (GHz) | 3.4987 | 3.3814 | 3.6387 |
| lowest frequency in fallback (GHz) | 2.6947 | 2.5774 | 2.8296 |
| highest frequency in fallback (GHz) | 3.4880 | 3.3765 | 3.6225 |
| least overlap in tail mode (% of a step) | 91.6 | 53.4 | 130.9 |
| least overlap of the simulated pairs, tail mode (%) | 95.2 | 57.2 | 134.4 |
| least overlap in fallback (% of a step) | 91.5 | 53.9 | 131.7 |
| least overlap of the simulated pairs, fallback (%) | 104.7 | 63.2 | 149.7 |
| band found in fallback at cur 0 | 9 | 6 | 14 |
| calibrated cur code | 4 | 7 | 0 |
| calibrated tail code | 3 | 3 | 3 |
| calibration ended in fallback | 0 | 0 | 0 |
| test level of the tail codes (L_fb + 1) | 73 | 47 | 49 |
| final band | 9 | 5 | 15 |
| its frequency at vmid (GHz) | 3.2005 | 3.1910 | 3.1994 |
| amplitude in fallback (V diff peak) | 1.6433 | 1.4819 | 1.6338 |
| tail gain at the calibrated code (%) | 4.46 | 1.46 | 7.14 |
| tail code of the highest amplitude | 4 | 2 | 4 |
| frequency shift from tail code 0 to 7 (MHz) | -34.54 | -16.01 | -35.87 |
| NMOS tail phase at the calibrated code (deg) | 69.9 | 62.2 | 76.5 |
| PMOS tail phase at the calibrated code (deg) | 64.1 | 54.9 | 72.4 |
| largest terminal voltage, chosen mode (V) | 1.820 | 1.723 | 1.908 |
| largest terminal voltage, fallback (V) | 1.826 | 1.722 | 1.915 |
| largest terminal voltage, VCO devices (V) | 1.826 | 1.723 | 1.915 |
| largest terminal voltage, comparator devices (V) | 1.626 | 1.571 | 1.598 |
| largest terminal voltage, divider devices (V) | 1.626 | 1.571 | 1.598 |
| stress_v (V) | 1.826 | 1.723 | 1.915 |
| tail source drain-source voltage at the calibrated code (V) | 0.189 | 0.169 | 0.300 |
| amplitude at 1.89 V and -40 C, calibrated codes (V) | 1.9346 | 1.9389 | 1.7392 |
| stress_drift_v (V) | 1.961 | 1.990 | 1.908 |
| top level's trip at 1.89 V and -40 C (V) | 1.7967 | 1.7821 | 1.8458 |
| tank common mode for the trips (V) | 0.804 | 0.796 | 0.766 |
| level 0 trip (V) | 0.9254 | 0.8953 | 0.9808 |
| preset_match | 1 | 1 | 1 |
| longest settle time (ns) | 12.8 | 15.7 | 11.2 |
| KVCO at vmid - 0.35 V (MHz/V) | 46.61 | 54.27 | 44.11 |
| KVCO at vmid (MHz/V) | 61.78 | 62.06 | 52.05 |
| KVCO at vmid + 0.35 V (MHz/V) | 43.45 | 34.34 | 51.46 |
| starts run again without KLU | 1 | 0 | 0 |
| CPU seconds of the bench | 881.2 | 806.2 | 845.0 |

The VCO rows are met at all three corners except vco_stress_drift at tt and ss, which judges the calibrated codes unchanged at 1.89 V and -40 C (pending list), and the rows whose figures the bench does not print yet (vco_tail_impedance, vco_stress_transit and vco_drift_trips, pending list). The worst devices are the fallback switch xmfn, from the NMOS tail node to its gate (tt and ff), and the PMOS tail bank's follower xi2bp, from vdd_bias to its output (ss). At the calibrated codes at 1.89 V and -40 C they are the NMOS pair's xmn1, from the tank to the NMOS tail node (tt), slice 1 of the varactor, gate to substrate (ss), and the tail bank's follower xi2bp (ff). The comparator's cascoded detector stays under 1.63 V.

The overlap figures are bounds. At every corner the least pair was one judged from the fit, less 5% of a step, and the simulated pairs overlapped more (see the coverage paragraph below).

Amplitude (V diff peak) against tail code at the calibrated cur, at the band found in fallback, vctrl at vmid:

| corner | cur | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | fallback |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1.7086 | 1.7137 | 1.7173 | 1.7165 | 1.7174 | 1.7120 | 1.7086 | 1.7035 | 1.6433 |
| ss | 7 | 1.5024 | 1.5043 | 1.5048 | 1.5036 | 1.5030 | 1.4997 | 1.4982 | 1.4959 | 1.4819 |
| ff | 0 | 1.7270 | 1.7367 | 1.7467 | 1.7504 | 1.7563 | 1.7541 | 1.7520 | 1.7471 | 1.6338 |

Amplitude and core current at tail code 4 for each cur code the current step visited:

| corner | cur code | amplitude at tail code 4 (V) | core current (mA) |
|---|---|---|---|
| tt | 4 | 1.7174 | 3.670 |
| tt | 5 | 1.7558 | 3.771 |
| ss | 7 | 1.5030 | 3.612 |
| ff | 0 | 1.7563 | 3.272 |
| ff | 1 | 1.8669 | 3.552 |

The comparator's trips used were, at tt, 0.9254 V (code 0), 1.6400 and 1.6442 V (codes 72 and 73) and 1.7448 V (code 97); at ss, 0.8953, 1.4789, 1.4829 and 1.6840 V (codes 0, 46, 47 and 97); at ff, 0.9808 V (code 0), 1.6317 and 1.6361 V (codes 48 and 49) and 1.8505 V (code 97). At 1.89 V and -40 C the top level tripped at 1.7967, 1.7821 and 1.8458 V with the tt, ss and ff processes.

The bench's CPU seconds split as follows (cal and step are the calibration sessions, quick the frequency-only starts for the band search, coverage and KVCO):

| corner | cal and step | check | stress | drift | quick | comparator | total |
|---|---|---|---|---|---|---|---|
| tt | 170.6 | 40.0 | 79.5 | 98.8 | 306.4 | 186.1 | 881.2 |
| ss | 143.9 | 48.1 | 89.7 | 80.2 | 259.5 | 184.8 | 806.2 |
| ff | 189.6 | 44.1 | 96.1 | 18.0 | 313.2 | 184.0 | 845.0 |

The bench ran beside the rest of the sign-off, so these seconds are loaded ones. Since run NB1 the drift group holds one session, the calibrated codes alone, and a trip group (step 8) has joined: in run VT1 at tt they took 15.5 and 46.1 of the bench's 607.0 CPU seconds.

### Start at the slow process, 1.71 V and -40 C

The sign-off corners do not combine slow transistors with -40 C and the low supply, where the bank's switches get the least gate drive. The `vco_start` bench (model/vco_start.py, row vco_start_cold, run there alone) starts the VCO with its loads from one kick at the ss calibrated band and the two bands below and four above it, in tail mode at the calibrated codes and in fallback at cur 0, and at band 16 in fallback at cur 0, where step 1 starts the VCO. Each start is read over its last 2 ns once settled (20 ns in tail mode, 40 ns in fallback, doubled up to 96 ns while the amplitude still moves); a start that does not rise and lies under the level is judged there. The level 0 trip is measured on the transistor comparator at the tank common mode of the calibrated start, as the vco bench does. In run NB1:

| band | tail mode, cur 7, tail code 3: amplitude (V), f (GHz) | fallback at cur 0: amplitude (V), f (GHz) |
|---|---|---|
| 3 | 1.6767, 3.3169 | 1.3805, 3.3338 |
| 4 | 1.6681, 3.2850 | 1.3702, 3.3014 |
| 5 | 1.6570, 3.2500 | 1.3570, 3.2661 |
| 6 | 1.6464, 3.2175 | 1.3442, 3.2335 |
| 7 | 1.6355, 3.1843 | 1.3311, 3.2001 |
| 8 | 1.6307, 3.1587 | 1.3260, 3.1742 |
| 9 | 1.6199, 3.1270 | 1.3129, 3.1426 |
| 16 | | 1.2470, 2.9579 |

The level 0 trip is 0.8220 V at a common mode of 0.790 V, so the least start, band 16 in fallback at cur 0, clears it by 0.425 V. The bench took 598 CPU seconds, with 2 of its 15 starts run again without KLU.

![Tuning curves at tt in both modes](plots/tuning_tt.png)

The plot was made by `python3 -m model.plot_tuning` from the vco.json of run NB1 at tt. Each line joins one band's ends at 0.35 V and vdd - 0.35 V, from the bank fit except for the simulated pairs, and the dots are the simulated KVCO points.

`make curves CORNER=ss` (commit ba0d3e9, 2026-12-22, before the comparator's top level moved to code 97) swept every cur code at ss: at cur 0 the tail codes gave 0.958 to 1.000 V against 1.029 V in fallback, and the tail codes first beat fallback at cur 6. The sweep took 896 CPU seconds after the bench.

### Settling after start-up

A 250 ns run of the VCO with its loads (circuits of commit 1d89274), vctrl at vdd/2 from a source and the preset codes of that time shows how long the frequency takes to settle after the tank kick (schematic, 2026-12-22). The deviation is taken in 10 ns windows against the mean of the last 40 ns.

| corner | worst deviation from 40 ns on | frequency at 5 to 7.5 ns, against the final value | CPU seconds |
|---|---|---|---|
| tt | 0.155 MHz | -0.27 MHz | 246 |
| ss | 0.247 MHz | -2.19 MHz | 277 |
| ff | 0.188 MHz | -1.27 MHz | 287 |

Before the change the frequency was still rising at 250 ns (see the tap-drift note). The bench reads frequency at 5 to 7.5 ns, so its band frequencies lie up to about 2 MHz below the settled ones.

## Stress point at 1.89 V

The comparator's top level follows vdd, so it is set from the tank amplitude at which the worst device on the tank nodes reaches 1.95 V with the supply at 1.89 V. We measured it at each process at -40 C and at the process's corner temperature, at the corner's preset band, vctrl at 0.945 V, in tail mode (code 4) and in fallback. Each amplitude is settled and the stress is read over the settled cycles, over every device of the VCO and every device of the loads with a terminal on the tank (the comparator's detector followers and common-mode resistors, the divider's clock pairs). The amplitude at 1.95 V is interpolated between the two of cur 1, 4 and 7 (cur 0, 2 and 4 at ff) that bracket it, or extrapolated from the nearest two where none do.

| process, temperature | mode | stress point, all devices (V diff peak) | device that sets it | VCO devices alone | detector alone |
|---|---|---|---|---|---|
| ff, -40 C | tail | 1.705 | detector follower (vdd to the tank) | 1.922 (NMOS pair) | 1.705 |
| ff, -40 C | fallback | 1.832 | detector follower | under 1.95 up to 1.84 | 1.832 |
| tt, -40 C | tail | 1.788 | detector follower | 1.902 (varactor, NMOS pair) | 1.788 |
| tt, -40 C | fallback | above 1.86 | detector follower | under 1.95 up to 1.86 | above 1.86 |
| tt, 27 C | tail | above 1.90 | middle varactor slice | above 1.90 | above 1.90 |
| tt, 27 C | fallback | above 1.80 | | under 1.95 up to 1.80 | above 1.80 |
| ss, -40 C | tail | 1.827 | middle varactor slice, gate to substrate | 1.830 | 1.881 |
| ss, -40 C | fallback | 1.83 (extrapolated) | top varactor slice, gate to substrate | 1.83 (extrapolated) | above 1.82 |
| ss, 105 C | both | above 1.72 | | under 1.95 up to 1.72 | above 1.72 |

"Above" means that the highest amplitude reached (cur 7) stayed under 1.95 V. These are schematic figures with the circuits of commit 1e818e4 and the comparator of commit aecb4ca (runs of 2026-12-22, 18:53 to 19:00, a script over the bench's own session code).

The worst case is ff at -40 C in tail mode, where the comparator's detector follower reaches 1.95 V at 1.705 V of amplitude, because the tank's trough falls below vss while the follower's drain sits at vdd. Without the detector, the VCO's own devices set 1.827 V at ss and -40 C (the varactor slices' gate to substrate). The top level at 1.89 V had to sit under 1.705 V while the detector was unprotected, and under about 1.82 V once it is. The comparator's detector has since been cascoded (commit 7b072b4), its top level moved to code 97, and at the calibrated codes the detector stays under 1.66 V (see the results above).

With the top varactor tap at 0.75 vdd (commit aecb4ca) the same measurement gave 1.59 V at ss and -40 C, set by the top slice. We lowered the top tap to 0.70 vdd, which moved the VCO's own stress point above the detector's.

## Calibration in the bench

The `vco` bench (model/vco_bench.py, run by signoff at each corner) repeats the control logic's amplitude calibration on the transistor VCO with its real loads: the bias block, the comparator, the quadrature divider and four converters, each output loaded as in the loop bench. The comparator's decisions come from trips measured in the same bench on the transistor comparator (model/amp_bench.py, measure_trips) at the corner's supply and temperature, with the tank's common mode as the bench measured it. Only the codes the rule reaches are measured: level 0, the top level (comparator.STRESS_CODE), and the level and test level around the fallback amplitude, guessed from the design table scaled by the trips already measured and widened two codes at a time until the measured trips bracket the amplitude. A missing trip is an error.

1. Band search in fallback at cur 0, at vmid: the band nearest 3.2 GHz (frequency only).
2. Comparator check in fallback at cur 0: level 0 must trip and the top level must not. A failed check stops the bench.
3. Core current at tail code 4: the highest code whose amplitude stays under the top level. The amplitude rises with cur, so the bench starts at the preset code and visits the code above it, moving by pairs until the lowest tripping code has a passing code below it.
4. Fallback level L_fb, then every tail code against L_fb plus one fine step. The middle of the longest run of passing codes wins (the lower middle for an even run, the lower run on a tie). No passing code means fallback. The fallback level is the highest measured code below the amplitude whose next code lies above it, which is what the binary search finds wherever the trips rise with the code; the bench checks that the measured trips rise.
5. Stress check of the chosen mode against the top level, lowering cur and repeating step 4 when it trips.
6. Final band in the chosen mode, nearest 3.2 GHz at vmid, with the top level tested there.
7. The calibrated codes at the final band at 1.89 V and -40 C, unchanged, with the top level's trip measured at that supply and temperature. In lock a trip sets amp_high and changes no code, so the codes stay; amp_high_drift reads whether the top level trips there.
8. A top-level trip in lock: at the final band's lock point, the vctrl where the KVCO points cross 3.2 GHz, the running oscillator settles at the calibrated codes, and then the comparator's strobe rises with amp_level at the top code and the codes are set that the logic's rule sets on a trip (in_lock_trip in model/logic_curves.py: the same codes, which is what the logic bench's drift cases require of the RTL). The strobe stays high for the rest of the run; its fall and the decision's other two strobes are not in the deck.

Each start runs from the bias point with a charge pulse across the tank. A deck that ngspice stops with the varactor model's cosh overflow under KLU is run again with the default solver, and reruns_without_klu counts these (see the note on the varactor model overflow). Within one cur code the oscillator keeps running from tail code 4 to fallback and through the other tail codes, as the logic steps them. A change of cur is a fresh start in calibration, because a cur step disturbs the whole mirror for tens of nanoseconds (see the note on the cur step); only the cur step deck of `make curves` changes cur in a running oscillator. Every amplitude the bench reads, decides on or reports waits until the per-cycle amplitude moves less than 0.05% a nanosecond over every 3 ns window, and is then the mean over the segment's last 2 ns. A segment gets 20 ns from a start (40 ns for the check at cur 0), 12 ns after a change of tail code or mode and 24 ns after a change of band. One that has not settled is lengthened (doubled, up to 96 ns) and its session run again, and past that the bench fails. settle_ns is the longest settle time of any segment.

| figure | how it is taken |
|---|---|
| tail_gain_pct | amplitude at the calibrated tail code over the fallback amplitude, same cur and band |
| tail_peak_code | tail code of the highest amplitude at the calibrated cur, search band and vmid |
| tail_fshift_mhz | frequency at tail code 7 less that at code 0, same conditions |
| stress_v | largest voltage between two terminals of one device, over the settled cycles, in the chosen mode and in fallback at the calibrated codes, at the search band and the final band; the devices are every kit device of the VCO and every device of the loads with a terminal on the tank or behind a capacitor from it |
| stress_drift_v | the same in the chosen mode at the final band, at 1.89 V and -40 C, with the calibrated codes unchanged |
| amp_high_drift | 1 when the amplitude there is over the top level's trip measured there, which in lock sets amp_high |
| lock_vctrl_v | vctrl at which the final band runs at 3.2 GHz, linear between the KVCO points |
| inlock_trip_ps | step 8: the largest deviation of the tank's rising edges from the old clock, less the ramp that the settled new frequency builds up from the change, within 40 ns of it; the old clock is a straight-line fit to the edges over the last 2 ns before the change, the new one to the edges over the run's last 2 ns, and a run whose amplitude has not settled after the change is lengthened up to 192 ns (inlock_trip_signed_ps keeps the sign, late positive; inlock_trip_total_ps is the deviation with the ramp, inlock_trip_end_ps the part beyond it that stays, inlock_trip_mhz the frequency change) |
| core_ma_cur<N> | mean current through L2p at tail code 4, for each cur code visited |
| tail_source_v | vdd less the tail node's mean voltage at the calibrated codes |
| tail_phase_n_deg, tail_phase_p_deg | phase of each tail node's 2f0 voltage against the 2f0 current into its resonator (coil, bank and wire), by Fourier projection over whole cycles; the pair's own capacitance and the fallback switch are not counted, so the top sits near +60 to +70 degrees |
| preset_match | 1 when cur, tail code and mode equal model/presets.py and the final band is within one code of it |

The tail code moves f0 as well (tail_fshift_mhz, about -35 MHz from code 0 to 7 at tt), and the main tank's parallel resistance rises with f. The bench reads amplitude at a fixed band and vctrl, as the logic does, so the top it reports includes this slope. At matched frequency the top would sit about one code higher, which is why the banks are set for a reported top at code 2 to 4.

Coverage is taken at the calibrated cur and tail code at both ends of the pump window (0.35 V and vdd - 0.35 V) from separate 7.5 ns starts that read the frequency alone. The binary bank is fitted in 1/f^2 = a (1 + X + c X^2), exactly through bands 0, 1, 2, 4, 8, 16 and 31 at the top of the window in tail mode, and scaled at each other end and mode through that end's own bands 0 and 31. The varactor's share of the tank changes with the band's swing, so the fit is checked where it matters. The least fitted pair is simulated at both ends of both bands, and a pair is judged wholly from simulation or wholly from the fit, never from both. Every fitted pair counts as its fitted share less the fit's optimism (the most by which it overstated a simulated pair) and 5% of a step, and a pair whose bound falls below the least simulated share is simulated next, up to two pairs in each mode. The overlap figure is the least of the simulated shares and the fitted bounds (see the note on the band check). KVCO is the slope over 0.2 V centred on vmid and on vmid +- 0.35 V at the final band.

`make curves CORNER=tt` runs the bench with --curves, which then sweeps every cur code in fallback and at every tail code at the search band and vmid, settled, and writes curves.json (the amplitudes and frequencies, the measured trips, the top code, the calibration and the coverage) in the run folder. It also runs step 8 with cur one code below the calibrated one and nothing else changed, measured the same way, and writes it as cur_step for the logic bench's plant (none where calibration ends on cur 0).

## A top-level trip in lock

One cur code down in the running oscillator at the calibrated codes and the lock point, from the cur step deck of runs CV1 and CV2 (`signoff sim` of the `make curves` configuration at tt and ss on 2026-12-25, schematic with the extracted divider); at ff calibration ends on cur 0, and the table gives the step that the rule before the top-level flag made there, its fault's fallback at cur 0, from the trip deck of run CV3:

| corner | lock point | step | frequency change | deviation within 40 ns | beyond the ramp, largest | beyond the ramp, once settled |
|---|---|---|---|---|---|---|
| tt | band 9, 0.885 V | cur 4 to 3 | +3.49 MHz | -269 ps | -226 ps | -260 ps |
| ss | band 5, 1.012 V | cur 7 to 6 | +2.17 MHz | -24.6 ps | +2.3 ps | +2.3 ps |
| ff | band 15, 0.943 V | cur 0, tail mode to fallback | -33.7 MHz | +391 ps | -31.2 ps | -29.9 ps |

The edges come early at tt: the step turns a trim segment on, the core current dips (see the note on the cur step), and the VCO runs fast while the amplitude recovers. At ss the top codes sit at the tail mirror's knee, so the step is small. In lock the logic now changes no code on a trip, and the row vco_inlock_trip judges step 8 with the codes that rule leaves: 0.346 / 0.285 / 0.113 ps at tt / ss / ff in run C20 (`.ci/run` on 2026-12-25, README), with frequency changes of +0.050 / -0.007 / -0.077 MHz that are the oscillator's own settling. In run VT1 (`signoff sim signoff/montail.toml vco --corner tt` on the same day) the trip deck took 46 of the bench's 607 CPU seconds.

## Drift with temperature at held codes

The loop must hold lock while the die's temperature moves with band and codes fixed. We reran by hand the vco bench's deck of the calibrated codes at the final band from run NB1 (2026-12-24; the VCO with its bias, comparator, drawn divider with extracted capacitance, and converters), with each corner's process and supply, vctrl at vdd/2 and only the temperature changed: 20 ns from the bench's start, frequency read over 12 to 20 ns (runs TD1, one ngspice thread each).

| corner (process, supply, codes, band, vctrl) | -40 C | 27 C | 105 C | drift from -40 to 105 C |
|---|---|---|---|---|
| tt, 1.8 V, cur 4, tail 3, band 9, 0.900 V | 3225.73 MHz | 3200.62 MHz | 3173.26 MHz | -52.5 MHz |
| ss, 1.71 V, cur 7, tail 3, band 5, 0.855 V | 3250.04 MHz | 3220.61 MHz | 3191.10 MHz | -58.9 MHz |
| ff, 1.89 V, cur 0, tail 3, band 15, 0.945 V | 3199.45 MHz | 3175.36 MHz | 3147.09 MHz | -52.4 MHz |

At the loop bench's KVCO near the lock point in run NB1 (63.6 / 44.6 / 53.3 MHz/V at tt / ss / ff) that is 0.83 / 1.32 / 0.98 V of vctrl, and more where KVCO falls over the window, against a lock window of vmid +- 0.35 V, so a loop calibrated at one end of the range loses lock before it reaches the other. The slow tuning path that will carry this drift is not built yet (pending list, temperature_track). These runs are decks run by hand, not a bench of the sign-off, and the supply was held at each corner's value.

## Open items

- The cur step turns segments of the mirror on against its diode and dips the core current for tens of nanoseconds (see the note on the cur step). The logic changes cur only with the outputs off, and no bench checks calibration's 16-cycle wait against the dip.
- The tail mirror sits at its knee at the top cur codes (0.17 V across it at ss at cur 7 in run NB1), where each code adds far less than its design current. At ss calibration still ends on cur 7, because the ss amplitude never reaches the top level (see the note on the tail source).
- KVCO over vmid +- 0.35 V is 43.5 to 61.8 MHz/V at tt, 34.3 to 62.1 at ss and 44.1 to 52.1 at ff (run NB1), against the plan's 55 MHz/V within 10%. At ss the curve sits lower against vmid than at tt, so its top still droops. A larger varactor flattens it further but loads vctrl, which raises the loop's peaking (see the note on KVCO over the lock window).
- The tail gain at ss is +1.46% in run NB1, about five fine steps of the comparator there. A varactor twice the present vm took it to +0.05% and calibration into fallback (before the bank's native followers).
- The comparator's trips cost about 45 CPU seconds a code, and the bench took 806 to 881 CPU seconds a corner in run NB1, over the 500 aimed at.

Each design failure met on the way, with its cause and fix, has its own short note among the design notes.

## Coils

benches/coil_q.sp resonates each coil with an ideal capacitor and reads Q from the -3 dB bandwidth. The series resistor's temperature coefficient of 1.28e-3/K sets the spread.

| temperature | Q of L1 at 3.2 GHz | Q of L2 at 6.4 GHz |
|---|---|---|
| -40 C | 12.03 | 12.03 |
| 27 C | 11.00 | 11.00 |
| 105 C | 10.01 | 10.00 |
