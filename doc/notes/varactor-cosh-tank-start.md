# KLU and the varactor model's inner nodes at femtosecond steps

## What we saw

In run C13 both step runs of the loop bench at ff met "out of range for cosh" in the kit's cap_var_lvt (b.x1.xvco.xvar.xvn3.bcg) under KLU and ran again with the default solver (868 and 1,184 CPU seconds). Run LP1 (`signoff sim` of the loop bench at ff on commit 35a2233, 2026-12-23, schematic) did the same. Both step runs stopped at 5.098 ns, the overflow repeating at every shorter step until "Timestep too small", and the bench read reruns_without_klu = 3, 2,830 CPU seconds and 45.6 minutes. The step_plus deck cut at 5.2 ns fails the same way in 41 CPU seconds, and the default solver runs it.

## Cause

ngspice writes the model's charge element as a current source carrying q(V) through a 1 H inductor, whose voltage is put back as the varactor's current between the gate and the model's inner node p2 by a 1 S transconductance. The kit's rg ties p2 to vctrl through 3.5 to 40 Ohm at vm=60. We found this with `listing expand` on a one-varactor deck.

To see which node a failing Newton iterate moves, we added sources of log(cosh(v/20 mV)) into their own 1 Ohm loads on the tank, the eight gates, the taps, vdd_bias, vctrl, and each varactor's p2 and charge node. The deck still failed at 5.098 ns. The sentinel of xvn3's p2 overflowed first (26 V), and with the p2 sentinels removed, that of its charge node (548 A of varactor current). The gate, tap, tank and vctrl sentinels stayed in range. The wrong iterate sits on the model's inner nodes, not on the gate or its feed.

Those unknowns carry entries from dq/dV (about 1e-13 F) to L/h of the 1 H inductor (1e11 at 10 ps steps, 3e13 at 31 fs). ngspice chooses the pivot order at the first iteration of the first time step and refactors with it from then on, and it passes neither pivtol nor pivrel to KLU, so those options cannot change KLU's order. The default solver, which also refactors with a fixed order, solved the same decks. Once one iterate overflows log(cosh()), ngspice starts every retry at a shorter step from that iterate, so the same value repeats. With the overflow written out of a local copy of the model (for this diagnosis only), the same deck ran past 5.1 ns and stopped at 9.45 ns without convergence, so the wrong solve is the cause and the cosh range only its symptom.

Every failure we traced came at steps of tens of femtoseconds. ngspice's first step is a hundredth of the print step, 31 fs in these decks, and the 5.098 ns failure followed steps of 20 to 50 fs. An .ic of 0.4 V across the tank drives about 120 mA into the 2 nH coil (3.3 Ohm at -40 C) in the operating point, so the tank starts at 3.6 V peak differential, the gates swing far past their running range, and the start is taken in short steps. A common-mode .ic away from the tank's operating point (0.85 V at ff) failed too.

| start of the ff step_plus deck, first 30 ns, six preset vctrl from -6 to +4 mV | KLU runs that overflowed | CPU seconds each |
|---|---|---|
| .ic of 0.4 V across the tank (the old start) | 4 of 6 | 41 to 180 |
| common-mode .ic from 0.80 to 1.30 V (seven values) and a current pulse, first 0.5 ns (5.2 ns at 0.81 V), preset vctrl | 5 of 7 | 16 to 63 |
| tank at its operating point and a current pulse | 0 of 6 | 90 to 103 |
| the common-mode start at 0.81 V with a print step of 6.25 ps (first step 62.5 fs), 5.2 ns | 0 of 1 | 44 |

The vco bench at ff with the pulse start (run LP6, `signoff sim` on commit c752001) still ran 4 of its 50 decks again without KLU. Two of them, quick decks that start at the operating point, overflowed within the first step of 31 and 62 fs, before the pulse. With a print step of 6.25 or 25 ps they ran under KLU, and the tank's frequency matched the default solver's to 2.2 and 0.06 kHz. The whole vco bench at ff with a 25 ps print step (run LP10, a trial not kept) then ran 7 other decks again without KLU, with every row as in LP6, so the first step's length moves the failures among the vco bench's decks rather than removing them.

## Fix

Every deck that starts the VCO under KLU now leaves the tank at its operating point and starts it with 8 mA for 40 ps after 50 ps, the pulse that the vco bench's sessions already used: the loop bench's tuning runs, pre-runs, step runs, power run and full lock, the oscillator decks of model/blocks.py, the isf bench and the pfdcp bench's oscillator deck. The vco bench drops its common-mode .ic of the tank. The divider keeps its 20 mV start on ip and in. At ff the tank reaches 1.63 V peak differential by 1 ns and 1.80 V by 4 ns, from below, where the .ic start still read 1.85 V at 5 ns.

The full ff step_plus deck with the new start ran under KLU in 624 CPU seconds and under the default solver in 840. The two agree to 0.004 ps on every feedback edge and to 0.16 kHz on the tank frequency over 20 to 60 ns (0.04 kHz later). The loop bench runs LP2, LP3 and LP4 read reruns_without_klu = 0 at tt, ss and ff (see the closed-loop document, Results). The rerun without KLU stays in every bench as a counted guard. In the loop bench it read 0 at every corner. In the vco bench it still reads 4 at ff with the pulse start (LP6), so the overflow is not removed there, and the vco bench's decks, which change codes in a running oscillator and start short quick runs, need a fix of their own. `signoff sim` of the model bench at ss with the new start (run LP5, commit c752001) printed every row within 1.3% of run C13 (bandwidth 2.159 against 2.177 MHz, least bandwidth over the window 1.041 against 1.042 MHz, still on the pending list), and an oscillator deck of the block runs at tt read 0.14 MHz lower over 4.5 to 9 ns than with the .ic start, on a band step of 26 MHz. With the new start, the isf bench at ff (LP7) gave 0.511 / 2.87 / 1.914 dB for isf_tank, isf_tail and isf_device against 0.521 / 2.904 / 1.913 dB in C13, the power bench at tt (LP9) 32.435 mW against 32.43 mW, and the pfdcp bench at ff (LP8) a ref_spur of -110.38 dBc against -110.4 dBc. LP8's mismatch sample 17 at ff timed out in its phase_search deck, which holds no oscillator and hangs in its operating point when run alone too. That is not from this change and is left open. The vco bench was not run at tt or ss, and the model, isf, pfdcp and power benches at one corner each.
