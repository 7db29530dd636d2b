# PFD, charge pump and loop filter

The phase detector, the pump and the filter are three leaf cells (spice/pfd.spice, spice/charge_pump.spice, spice/loop_filter.spice). The testbench benches/pfdcp_tb.sp drives them together.

## Ports

| cell | ports, in order |
|---|---|
| pfd | vdd vss ref fb up upb dn dnb near |
| charge_pump | vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl |
| loop_filter | vctrl vss |

## Phase detector

Each side is a six-NAND edge flip-flop with its D input tied high, in the arrangement of the classic 7474. The clear reaches every latch of the flip-flop at once, so a reset cannot race the master latch. Both flip-flops are cleared by one NAND of their own done copies (an inverter on each state_bar). The NAND is built as two halves with swapped stacks, so the reset delay does not depend on which input arrives last.

The outputs are split into true and complement by an inverter on one side and a pass gate on the other, then driven by equal inverters with a weak cross-coupled keeper. The up/dn overlap at zero offset is 183 ps at tt, 138 ps at ff and 244 ps at ss.

The lock window uses one delay line per input. Each line repeats the set path and the reset path with the same gates and adds four inverters of L = 0.25 um, so the sample edge sits about 100 ps after the end of the pulse at every corner. A static master-slave flip-flop samples up_pulse at the delayed ref edge and dn_pulse at the delayed fb edge, and near is the NOR of the two samples. The window is ±86 ps at tt, ±108 ps at ss and ±67 ps at ff, equal on both sides within the 3 ps step of the search.

## Charge pump

The pump steers a cascoded 120 uA source and a cascoded 120 uA sink between vctrl and a dummy node. The source is six units of the 20 uA pfet diode that the bias block loads at ib_cp. The cascodes are short (L = 0.15 um) to keep the switched node small, and their gate biases come from a cascode-type diode on a 10 kOhm res_high_po, so the source and sink each keep 0.2 V whatever the threshold.

A replica branch (one sixth of source, cascodes, closed switches and sink) and a rail-to-rail OTA set the sink gate so that the replica's middle node equals vctrl, which makes the sink match the source at the present vctrl. The OTA sees vctrl through 1 MOhm and 0.5 pF. A second rail-to-rail OTA with 6:1 output mirrors holds the dummy node at vctrl. Both OTAs use an lvt nfet pair and an lvt pfet pair folded through lvt diode loads, because vctrl spans 0.35 V to vdd - 0.35 V.

cp_en low parks both currents on the dummy node. vctrl_hold high closes a transmission gate of about 5.6 kOhm from vctrl to vmid.

## Loop filter

R is four 11 kOhm segments of sky130_fd_pr__res_high_po_0p69 (the 0.69 um fixed-width resistor), C1 is sixteen 1.25 pF cap_mim_m3_1 plates. The filter's own shunt capacitance is 0.252 pF, and the pump output adds 0.058 pF, so vctrl carries 0.310 pF with the pump attached. The VCO's load on vctrl is not included.

## Results

From benches/pfdcp_tb.sp, schematic with estimated wire loads. tt is 1.8 V and 27 C, ss is 1.71 V and 105 C, ff is 1.89 V and -40 C, resistors and capacitors nominal.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp up / dn at vdd/2 (uA) | 118.5 / 118.5 | 119.1 / 119.4 | 117.6 / 117.3 |
| worst up/dn mismatch, 0.35 V to vdd - 0.35 V (%) | 0.62 | 1.00 | 0.76 |
| reset overlap (ps) | 183 | 244 | 138 |
| charge per cycle at zero offset (fC) | 0.056 | -0.188 | 0.202 |
| static phase error, charge / Icp (ps) | 0.47 | -1.58 | 1.72 |
| local gain over -20 to 20 ps (charge slope / Icp) | 0.99 to 1.12 | 1.02 to 1.05 | 0.94 to 1.16 |
| gain over ±300 ps, vctrl forced | 1.007 | 1.000 | 1.012 |
| lock window (ps) | ±86 | ±108 | ±67 |
| R, C1 (kOhm, pF) | 44.0, 20.0 | 45.3, 20.0 | 43.5, 20.0 |
| supply current, PFD and pump (uA) | 587 | 581 | 595 |

near reads 1 at 0 and ±50 ps and 0 at ±150 and ±300 ps at all three corners.

## Limits and caveats

- The decks need `set ngbehavior=hsa`, as in the kit's spinit (see the note on finger binning).
- The charge figures are the current into the filter over one cycle. At large offsets this undercounts the charge that sits on the pump's own output capacitance, so the large-offset gain is taken with vctrl forced.
- In ten mismatch samples at tt (tt_mm, fixed seeds 1 to 10, a reduced copy of the bench) the mismatch at vdd/2 ranged from -2.2% to +2.3% and the static phase error from -14.4 ps to +11.6 ps. The replica corrects systematic error only, so the random part comes from the main devices against the replica.
- The crossings of the specification were not run for these cells.
