# PFD, charge pump and loop filter

The phase detector, the pump and the filter are three leaf cells (spice/pfd.spice, spice/charge_pump.spice, spice/loop_filter.spice). The command bench `pfdcp` (model/pfdcp.py, with the fixtures in benches/pfdcp_tb.sp) tests them together with the real bias block, the real feedback edge and the oscillator's load on vctrl.

## Ports

| cell | ports, in order |
|---|---|
| pfd | vdd vss pd cp_en ref fb up upb dn dnb near |
| charge_pump | vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl |
| loop_filter | vctrl vss |

## Phase detector

Each side is a six-NAND edge flip-flop with its D input tied high. Both flip-flops are cleared by one NAND of their own done copies, built as two halves with swapped stacks so that the reset delay does not depend on which input arrives last. The outputs are split into true and complement and driven by equal inverters with a weak cross-coupled keeper.

The ref and fb inputs enter through identical two-inverter stages. The first inverter has a 4 um nfet against a pull-up as strong as one 0.42 um pfet, so it trips at 0.38 vdd. A slow rising edge reaches that threshold early by about as much as the stage lags it, which keeps the path delay close for the 50 ps reference and the 150 ps fb_clk edge from the divider. The plain inverters of the first cut made the fb path 22 ps slower (see "PFD input paths depended on the edge rate").

In power-down the first inverter of each input stage is a NOR with pd, which holds ref_clock and fb_clock high, so nothing switches while the reference runs. The NOR's series pfets (0.56 um on the input, 1.68 um on pd) are as strong as the single 0.42 um pfet of the plain inverter, so the trip point did not move (see "PFD kept switching with pd high").

Each flip-flop's done inverter is a NAND with armed, the output of a release flop. While pd is high or cp_en is low, armed is low and holds the reset on, so both flip-flops are cleared and up and dn are low. When cp_en rises, the release flop sets on the next falling edge of ref_sample, the delayed copy of the reference that clocks the up sampler. The PFD thus comes out of reset about 1 ns after a reference falling edge, half a period from every rising edge. A feedback edge left over from a hold or a loss then finds both flip-flops cleared, and the next reference edge pairs with its own feedback edge, even when that comes several nanoseconds late. A release on a rising edge would land a few hundred picoseconds after it and let a late feedback edge read as a lead of nearly a period. The release flop is a set-only master-slave pair with its D tied high and long keepers, cleared through clear = NAND(cp_en, pd_bar). Its clock gates on ref_sample and ref_sample_bar are repeated as gate loads on fb_sample and fb_sample_bar, so the two sampling edges stay matched.

The lock window uses one delay line per input, which repeats the set and reset paths and adds four inverters of L = 0.25 um. A master-slave flip-flop samples up_pulse at the delayed ref edge and another samples dn_pulse at the delayed fb edge, and near is high only when both samples are low.

## Charge pump

The pump steers a cascoded 120 uA source and a cascoded 120 uA sink between vctrl and a dummy node. Both are mirrored from the bias block's 20 uA at ib_cp, which is vdd/4 across a resistor of the filter's own type, so Icp times R follows the supply. A rail-to-rail buffer with 6:1 output mirrors holds the dummy node at vctrl, and cp_en low parks both currents there. vctrl_hold high closes an lvt transmission gate of under 0.3 kOhm from vctrl to vmid.

A replica branch (one sixth of source, cascodes, closed switches and sink) sets the sink to match the source at the present vctrl. A rail-to-rail amplifier compares the replica's middle node with vctrl, seen through 1 MOhm and 0.5 pF, and integrates the difference on 5 pF behind a 17.8 kOhm zero. An lvt follower into a sink-unit diode carries the integrator's voltage to the sink gates. The replica node has 4 pF and is the loop's other pole.

The follower is new. The first cut drove the 1 pF of sink gates from the integrator through the zero resistor, which made a second pole near 8 MHz, and a kick into the replica node rang at 26 MHz with damping 0.08 at tt (see "Replica matching loop rang").

## Loop filter

R is four 11 kOhm segments of sky130_fd_pr__res_high_po_0p69 and C1 is twenty 1.25 pF cap_mim_m3_1 plates (25 pF, for the peaking at the low-KVCO end of the lock window; loop-lock-window note). No capacitor is drawn for C2. The whole capacitance on vctrl at 10 MHz is 0.53 pF at tt, of which the oscillator's varactor wells are 0.44 pF, so the third pole sits near 7 MHz, about 5 fc. The 0.24 pF drawn before would have put vctrl near 0.78 pF.

## Testbench

The bench writes its own decks and runs them in its folder. Each deck includes the corner's kit header and cell netlist from signoff, and every run folder gets a .spiceinit with the hsa binning mode (see "Bench results depend on the finger binning mode"). Each run prints `name = number` figures and its CPU seconds, and fails on any simulation error, missing edge or unreadable output.

| deck | circuit | figures |
|---|---|---|
| phase | bias, a converter driven by a 0.5 V, 1.6 GHz CML clock through 500 Ohm, the TSPC divider, the PFD and the pump, ref through 50 Ohm with 50 ps edges, vctrl held at vmid by the bench through a current sense | static phase error, path skew, fb edge, reset overlap, lock window margins, the pump current's 100 MHz line |
| pump | bias and pump, up and dn pulses with 50 ps edges through 1 kOhm, vctrl held by the bench | Icp up and dn at 0.35 V, vdd/2 and vdd - 0.35 V, gain of 500 ps of extra pulse, replica kicks at the same three levels, hold gate, R and C1 |
| oscillator | bias, VCO and the quadrature divider at the corner's preset codes | band nearest 3.2 GHz at vmid and KVCO from vmid - 0.1 V and vmid + 0.1 V |
| vctrl load | bias, VCO, idle pump and filter, AC at the operating point | C2 at 10 MHz and the impedance of vctrl at 100 MHz |

Definitions:
- static_phase_error_ps is the offset of the fb edge behind the ref edge at the PFD pins (positive when fb lags) at which the pump's charge per cycle is zero. It is fitted from two cycles 20 ps apart, after a cycle that clears the PFD's start state. Its resolution is about 3 ps, set by the simulator's time steps on the reset pulses.
- path_skew_ps is the fb path delay from pin to flip-flop clock less the ref path delay, near lock.
- spur_dbc is 20 log10(KVCO V100 / (2 x 100 MHz)), where V100 is the 100 MHz line of the pump's output current at the fitted zero-charge offset times the impedance of vctrl at 100 MHz (filter, pump and oscillator). Each of the three compared cycles gives its line as a complex amplitude against its own reference edge, and a straight line through them against the cycle's offset is read at the zero-charge offset. A cycle's own net charge Q adds about 2|Q|/T to its line, which is why the line of the cycle nearest zero charge (spur_cycle_dbc, printed beside it) followed the offsets that the search happened to try. spur_dbc is negative, so the bench entry lists it in as_printed.
- damping_min is the least damping of the three kicks of 10 uA for 2 ns into the replica node, from a fit of damped exponentials to the response. A response with no ringing mode reads 1. replica_ring_mhz is that mode's natural frequency.
- window_late_ps and window_early_ps are the times from the end of up_pulse (dn_pulse) to the delayed ref (fb) edge that samples it, near lock. They are the window's edges less the sampling flip-flops' setup time.
- hold_gate_us is the hold gate's resistance times C1 times ln(0.55 V / 10 mV), the time the gate alone needs to bring vctrl from the top of the pump window to within 10 mV of vmid. vmid's own settling is the bias bench's.

In a mismatch sample the bench runs the phase deck only.

## Results

Schematic with estimated wire loads. Run P1 was model/pfdcp.py run by hand on 2026-12-22 with signoff's corner header and the cells of the tree at that time, one corner at a time (tt 1.8 V and 27 C, ss 1.71 V and 105 C with resistors and capacitors high, ff 1.89 V and -40 C with both low). Run P2 was `signoff sim` at each corner of a configuration that holds only this bench, on 2026-12-22, before the PFD had its pd port.

Run P3 is `signoff sim` of the same configuration at each corner without mismatch, with the PFD's pd port in, on the tree of 2026-12-22 at about 06:15 UTC. The table is P3. The phase and oscillator decks use KLU, which on the same decks gave the same edges and frequencies as the default solver to under 0.01 ps and 1 kHz. It cut the phase deck's CPU from 32.7 to 25.2 s at tt and left the oscillator deck's unchanged.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp up / dn at vdd/2 (uA) | 121.34 / 121.24 | 99.14 / 99.37 | 149.44 / 148.84 |
| worst up/dn mismatch, 0.35 V to vdd - 0.35 V (%) | 1.24 | 1.22 | 1.12 |
| gain of 500 ps of extra pulse, up / dn | 1.001 / 1.010 | 1.006 / 1.022 | 1.005 / 1.007 |
| replica kick damping at 0.35 V / vdd/2 / vdd - 0.35 V | 0.71 / 1.0 / 0.92 | 0.63 / 0.89 / 0.83 | 0.83 / 1.0 / 1.0 |
| replica ring frequency of the least damped kick (MHz) | 2.62 | 1.65 | 4.18 |
| reset overlap (ps) | 188 | 252 | 143 |
| fb_clk edge at the PFD pin, 10 to 90% (ps) | 151 | 193 | 121 |
| fb minus ref path delay (ps) | 7.7 | 13.0 | -1.5 |
| static phase error, no mismatch (ps) | -7.4 | -11.5 | 2.9 |
| lock window margins, fb late / fb early (ps) | 105 / 102 | 126 / 129 | 75 / 84 |
| R, C1 (kOhm, pF) | 44.0, 20.0 | 51.5, 22.5 | 37.1, 17.7 |
| C2 at 10 MHz, all of vctrl / the VCO's part (pF) | 0.588 / 0.504 | 0.483 / 0.399 | 0.702 / 0.618 |
| band at 3.2 GHz, frequency at vmid (GHz) | 9, 3.194 | 5, 3.211 | 14, 3.208 |
| KVCO at vmid (MHz/V) | 53.1 | 48.4 | 50.6 |
| pump current's 100 MHz line (uA), V100 on vctrl (mV) | 0.101, 0.38 | 0.022, 0.09 | 0.174, 0.61 |
| reference spur (dBc) | -79.9 | -93.3 | -76.3 |
| hold gate, from the top of the window to 10 mV (us) | 0.44 | 0.49 | 0.30 |
| CPU of the run (s) | 59.5 | 58.0 | 108.3 |

Runs of the bench on the old and new PFD cells, back to back on the tree of about 05:10 (tt) and 05:25 UTC (ff), gave a static phase error of -6.2 and -7.0 ps at tt and 0.9 and 0.6 ps at ff, a reset overlap of 182 and 188 ps at tt and 139 and 142 ps at ff, and a spur of -79.7 and -81.2 dBc at tt and -71.8 and -68.5 dBc at ff. The pd gates thus add about 5 ps of reset overlap and move the static error by under 1 ps. The spur figure moves by several dB from run to run with the cycle that happens to lie nearest zero charge (-68.5 and -76.3 dBc at ff on the new cell, 30 minutes apart).

The tt path delay and static error move by about 2 ps from run to run with the offsets that the search happens to try (4.3 ps and -3.6 ps in a P1 run). In P1, with older preset bands, ss and ff needed a second oscillator deck and took 132 and 183 CPU seconds.

Under mismatch, with the pd gates in (model/pfdcp.py by hand on 2026-12-22, signoff's tt header with mismatch on and seeds 1 to 20, one sample at a time, phase deck only), the static phase error ranged from -18.9 ps to +11.4 ps with a mean of -6.6 ps and a sigma of 8.7 ps, inside the stretch limit of 20 ps in every sample. The path skew ranged from 3.5 to 9.1 ps, the reset overlap from 182 to 194 ps and the window margins from 96 to 109 ps (fb late) and 93 to 115 ps (fb early). Each sample took 27 to 56 CPU seconds. The added devices change the order of the kit's random draws for the PFD and every device after it, so a seed does not give the same sample as in P2, and the two sets of 20 can be compared only as spreads. The sigma is wider than P2's (8.7 against 6.3 ps), so we ran seeds 21 to 40 the same way on both cells. The old cell gave -19.4 to +13.9 ps (mean -5.1 ps, sigma 8.2 ps) and the new one -26.2 to +4.6 ps (mean -6.9 ps, sigma 7.9 ps), so the spread belongs to the pump and the PFD as they were and not to the pd gates. Two of the new cell's samples in that second set lie outside the stretch limit of 20 ps, and the old cell came within 0.6 ps of it, so the limit holds in signoff's 20 samples by a small margin only.

Under mismatch (P2, old PFD cell, tt, the kit's mismatch parameters with signoff's fixed seeds 1 to 20, phase deck only), the static phase error ranged from -13.2 ps to +4.9 ps with a mean of -5.4 ps and a sigma of 6.3 ps, inside the specification's stretch limit of 20 ps in every sample. The path skew ranged from 4.3 to 9.5 ps, the reset overlap from 174 to 191 ps and the window margins from 92 to 115 ps (fb late) and 99 to 114 ps (fb early). Each sample took 23 to 45 CPU seconds. signoff also runs the 20 samples at ss and ff. Those P2 runs were stopped by our own 15-minute time-out after 18 samples at ss and 15 at ff: at ss the static phase error ranged from -23.9 ps to +1.3 ps (mean -10.4 ps, sigma 8.3 ps), outside the stretch limit in at least one sample, and at ff from -3.7 ps to +11.2 ps (mean 3.0 ps, sigma 5.0 ps), at 30 to 71 CPU seconds a sample.

### Release flop

Run P4 is `signoff sim` of the pfdcp bench at tt on the tree of commit 4672392 (2026-12-22, 23:32 UTC), with the release flop in the PFD. Its nominal figures keep those of P3 (table below), and the fb_clk edge reads 150.5 ps. Icp, mismatch and the replica loop read as in P3, since the pump did not change. The spur at the fitted zero-charge offset is -106.39 dBc (a line of 0.0044 uA), where the cycle nearest zero charge, 4.2 ps from it, reads -79.14 dBc (see the pfdcp-spur-zero-charge note). The nominal run took 28.5 CPU seconds.

Runs P4S and P4F are `signoff sim --samples 0` of the same bench at ss and ff on commit d4e3221 (2026-12-23, 00:35 and 00:37 UTC), whose PFD is that of P4:

| figure | tt (P4) | ss (P4S) | ff (P4F) |
|---|---|---|---|
| static phase error, no mismatch (ps) | -7.47 | -11.50 | 2.84 |
| fb minus ref path delay (ps) | 7.73 | 12.97 | -1.46 |
| reset overlap (ps) | 187.7 | 251.5 | 143.2 |
| lock window margins, fb late / fb early (ps) | 110.5 / 107.7 | 132.7 / 136.4 | 80.4 / 90.0 |
| pump current's 100 MHz line at zero charge, and in the nearest cycle (uA) | 0.0044, 0.1009 | 0.0070, 0.0227 | 0.0031, 0.1725 |
| offset of the nearest cycle against zero charge (ps) | -4.2 | 1.2 | 5.6 |
| reference spur at zero charge (dBc) | -106.39 | -102.40 | -110.14 |
| reference spur of the nearest cycle (dBc) | -79.14 | -92.19 | -75.17 |
| CPU of the nominal run (s) | 28.5 | 37.0 | 51.1 |

The window margins at ff are 11% apart (P3: 75 and 84 ps), inside the plan's 20%.

In that run the 20 mismatch samples gave a static phase error of -23.57 to +7.00 ps with a sigma of 7.99 ps, so two samples lie outside the stretch limit of 20 ps. The sigma is that of P3 and of the seeds 21 to 40 above (7.9 to 8.7 ps). The release flop's devices change the order of the random draws, so the samples are new ones from the same spread.

A scratch run of the PFD alone at tt (ref 100 MHz, fb 3, -3 and 4.8 ns from it, cp_en rising while ref is low) showed no pulse before the release, the release 1.0 ns after the reference's falling edge, and from the next reference edge on up and dn pulses of the true error: 3.24 ns of up with fb 3 ns late, 3.13 ns of dn with fb 3 ns early, and 5.04 ns of up with fb 4.8 ns late.

With pd high, the PFD alone draws 8.08 uA at the fast process, 1.89 V and 105 C before the release flop and 8.49 uA with it (scratch runs with the kit's ff models, the reference running). No node sits between 0.2 V and vdd - 0.2 V except three stack nodes, so this is the subthreshold leakage of the cell's off devices and not a fight. The whole-PLL pd deck at ff and 105 C reads 108.36 uA with the old PFD and 108.78 uA with the new (`signoff sim` of the pd bench with `--at temp=105`, 2026-12-22). We did not cut the PFD's share, because a header or footer switch would sit in the reset path and move the reset delay and the window.

## Limits and caveats

- The ss path skew is still 13.0 ps against the plan's 5 ps, and the static phase error follows it. The threshold trim that centres tt leaves the slower stage's lag at ss.
- KVCO is the static one from two operating points. At 100 MHz the varactor gates do not follow vctrl, so the spur figure is, if anything, high.
- The oscillator deck loads the tank with the quadrature divider and 50 fF on each of its outputs for the converters. The converters of about 06:00 UTC load each output with two 16/0.2 um gates instead, which this stand-in does not follow. The comparator's input is left out to keep the bench inside its CPU budget.
- The bench's CPU time at a corner grows by 14 to 35 s when the preset band is off 3.2 GHz, because the band search then needs a second oscillator deck.
- The crossings of the specification were not run for these cells.
- `signoff sim` of this bench without `--samples 0` starts the mismatch samples in parallel, eight at a time on this machine. Hand runs of single samples keep to one process.
