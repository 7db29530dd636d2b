# CPU time of the short benches

The short benches (pfdcp, quad, quaddiv, pd, bias, gate, logic, reset) must fit in 1,500 CPU seconds together. The clean run B1 (2026-12-23) spent about 767 s on quad, 405 s on pfdcp and 279 s on pd, and most of that went to mismatch samples: 60 quad runs at ss (30 at 105 C, 30 at -40 C) and 20 pfdcp runs at tt.

## What we cut

- **Quad range runs in mismatch samples.** The deck ran three transients in every run: 5.5 ns at 3.2 GHz, then 3 ns each at 2.4 and 4.2 GHz for the division range. The range rows are judged without mismatch, so no row reads fin_low_ghz or fin_high_ghz from a sample. A sample (the kit's MC_MM_SWITCH set) now skips the two range runs, and the post step skips their files when signoff gives a seed. A corner run still needs both files and fails without them.
- **pfdcp divider search.** The search run, with the reference held low, only looks for the first fb_clk rising edge after 2 ns, but it ran to 12.3 ns. It now pauses at the first point of fb_clk above half the supply, and an earlier rise (at ss the first edge is at 1.1 ns) is waited out with `resume`. A stop condition on time would add a breakpoint and move the time steps (the edge moved by 0.44 ps when we tried it), so the stop watches fb_clk alone. Up to the pause the waveform matches the whole run bit for bit (tt sample 1). If the rise crosses the level just before 2 ns, the search runs again to its end.

ngspice prints "doAnalyses: Too many iterations without convergence" at the first pause of the search. It comes with the pause, not with a failed step, and the waveform before it equals the whole run's.

## Results

The whole quad bench (tt, ss and ff, and the 60 samples, three at a time) took 798 CPU seconds before the change (DC13, the deck and post step of commit 4ec9ac7) and 434 s after it (DC11), with every row's value the same: quad_skew -2.971866 ps, pin_skew -3.480901 ps, pin_duty 49.25006%, pin_duty_cold 48.9137%, ranges 2.4 and 4.2 GHz. These are B1's values too, so pin_duty_cold still misses its limit, as it did before this change.

The pfdcp bench at tt with its 20 samples (DC12) gave every figure of every run equal to B1, static_phase_error -24.491 ps included. Its total, 415 CPU seconds, cannot be set against B1's, because the machine was slower than during B1 (the pump deck, which did not change, took 4.1 s against 3.7 s). The decks were therefore timed in pairs, before and after, run side by side with ngspice alone (DC9):

| deck | before | after |
|---|---|---|
| quad, ss sample 1 | 11.6 s, 10.0 s | 4.5 s, 4.5 s |
| quad, ss at -40 C, sample 1 | 9.6 s | 5.3 s |
| pfdcp search, tt sample 1 | 4.8 s, 5.3 s | 2.5 s, 2.6 s |
| pfdcp search and lock runs, tt sample 1 | 19.2 s | 15.6 s |
| pfdcp search, ff | 11.0 s | 9.9 s |

At ff the search deck's operating point needs source stepping, which the pause does not shorten. We expect about 50 to 70 s less for pfdcp over its 20 samples and corners.

The single-corner checks also kept every figure to the printed digit: DC4 and DC6 (quad at tt, ss and ff without samples), DC5 (quad at ss with two samples at 105 C and two at -40 C, each equal to B1's sample of the same seed, less the two range figures), and DC7 and DC10 (pfdcp at ss and ff, static phase error -11.921 and 2.693 ps). All runs are on the schematic with the extracted divider. The baseline runs were DC1 (quad at ss, 10.1 s), DC2 (pd at ff and 105 C, 40.4 s, 41.679 uA) and DC3 (pd at ff and at ff 105 C, 102.7 s, 0.013619 uA at ff).

## What we left as it was

- **pd operating point.** In B1 the pd run that took 125 s of wall time is ff at 27 C, not ff at 105 C (55 s). At ff and 27 C the operating point took 2,017 of the run's 4,105 Newton iterations: dynamic gmin stepping fails and true gmin stepping completes. A .nodeset of 0 V on the varactor gates, taps and vdd_bias of both copies did not avoid gmin stepping there, and at 105 C it took 247 iterations in place of 144. Source stepping alone (gminsteps=0 or 10) took 492 iterations, but gave 0.0183 uA in place of 0.0136 uA at ff and 27 C. The nodes that only leakage holds with pd high have no single operating point to the digit at 27 C, so the figure depends on the path, and the deck keeps gmin stepping.
- **pd transient.** A maximum step of 400 ps or 1 ns cut the run at ff and 105 C by 40 to 50%, but amp_ua moved from 1.018 to 0.946 uA with either, supply_peak_ua from 64.27 to 70.10 uA at 400 ps, and the gap between the top and its metered copy grew from 0 to 0.073 uA. The averaging window was not shortened either, because the supply still rises by 0.01 to 0.04 uA a reference cycle at 105 C (41.599, 41.639, 41.674, 41.693 and 41.706 uA over the five cycles).
- **Quad 3.2 GHz window.** Read over a longer run at ss, the skew and duty still drift after 4 ns (skew -0.208 ps from 4 ns, -0.177 ps from 6.5 ns; pin duty 49.97% and 50.05%), so the window was not moved earlier. Saving only the vectors that the post step reads made 3% difference, within the machine's spread, so it was left out. Replacing the resets between the three transients by alter of the sources saved nothing.
- **quaddiv, gate, bias, logic and reset** were not changed.
