# CPU time of the short benches

The short benches (pfdcp, quad, quaddiv, pd, bias, gate, logic, reset) must fit in 1,500 CPU seconds together. The clean run B1 (2026-12-23) spent about 767 s on quad, 405 s on pfdcp and 279 s on pd, and most of that went to mismatch samples: 60 quad runs at ss (30 at 105 C, 30 at -40 C) and 20 pfdcp runs at tt.

## What we cut

- **Quad range runs in mismatch samples.** The deck ran three transients in every run: 5.5 ns at 3.2 GHz, then 3 ns each at 2.4 and 4.2 GHz for the division range. The range rows are judged without mismatch, so no row reads fin_low_ghz or fin_high_ghz from a sample. A sample (the kit's MC_MM_SWITCH set) now skips the two range runs, and the post step skips their files when signoff gives a seed. A corner run still needs both files and fails without them.
- **pfdcp divider search.** The search run, with the reference held low, only looks for the first fb_clk rising edge after 2 ns, but it ran to 12.3 ns. It now pauses at the first point of fb_clk above half the supply, and an earlier rise (at ss the first edge is at 1.1 ns) is waited out with `resume`. A stop condition on time would add a breakpoint and move the time steps (the edge moved by 0.44 ps when we tried it), so the stop watches fb_clk alone. Up to the pause the waveform matches the whole run bit for bit (tt sample 1). If the rise crosses the level just before 2 ns, the search runs again to its end.

ngspice prints "doAnalyses: Too many iterations without convergence" at the first pause of the search. It comes with the pause, not with a failed step, and the waveform before it equals the whole run's.

## Results

CPU seconds are user time of ngspice alone on one deck, before and after, run side by side on the shared machine (runs DC9). The machine's speed moved by about 1.5 times during the day, so the signoff totals of single runs are not compared.

| deck | before | after |
|---|---|---|
| quad, ss sample 1 | 11.6 s, 10.0 s | 4.5 s, 4.5 s |
| quad, ss at -40 C, sample 1 | 9.6 s | 5.3 s |
| pfdcp search, tt sample 1 | 4.8 s, 5.3 s | 2.5 s, 2.6 s |
| pfdcp search, ff | 11.0 s | 9.9 s |

At ff the search deck's operating point needs source stepping, which the pause does not shorten. We expect about 320 s less for quad (60 samples) and about 50 s less for pfdcp (20 samples and the corners).

Every figure stayed as it was, to the printed digit, in these signoff sim runs on the schematic with the extracted divider:

- DC4 and DC6: quad at tt, ss and ff without samples, equal to B1, ranges 2.4 and 4.2 GHz.
- DC5: quad at ss with two samples at 105 C and two at -40 C, each sample equal to B1's sample of the same seed, less the two range figures.
- DC7, DC8 and DC10: pfdcp at ss, ff, and tt with three samples, every figure equal to B1 (static phase error -11.921, 2.693, -7.267 ps, samples -13.413, -7.622, -11.555 ps).

The baseline signoff sim runs were DC1 (quad at ss, 10.1 s), DC2 (pd at ff and 105 C, 40.4 s, 41.679 uA) and DC3 (pd at ff and at ff 105 C, 102.7 s, 0.013619 uA at ff).

## What we left as it was

- **pd operating point.** In B1 the 125 s pd run is ff at 27 C, not ff at 105 C (55 s). At ff and 27 C the operating point took 2,017 of the run's 4,105 Newton iterations: dynamic gmin stepping fails and true gmin stepping completes. A .nodeset of 0 V on the varactor gates, taps and vdd_bias of both copies did not avoid gmin stepping there, and at 105 C it took 247 iterations in place of 144. Source stepping alone (gminsteps=0 or 10) took 492 iterations, but gave 0.0183 uA in place of 0.0136 uA at ff and 27 C. The nodes that only leakage holds with pd high have no single operating point to the digit at 27 C, so the figure depends on the path, and the deck keeps gmin stepping.
- **pd transient.** A maximum step of 400 ps or 1 ns halved the run at ff and 105 C, but supply_peak_ua moved from 64.27 to 70.10 uA, amp_ua from 1.018 to 0.946 uA, and the gap between the top and its metered copy grew from 0 to 0.073 uA. The averaging window was not shortened either, because the supply still rises by 0.01 to 0.04 uA a reference cycle at 105 C (41.599, 41.639, 41.674, 41.693 and 41.706 uA over the five cycles).
- **Quad 3.2 GHz window.** Read over a longer run at ss, the skew and duty still drift after 4 ns (skew -0.208 ps from 4 ns, -0.177 ps from 6.5 ns; pin duty 49.97% and 50.05%), so the window was not moved earlier. Saving only the vectors that the post step reads made 3% difference, within the machine's spread, so it was left out. Replacing the resets between the three transients by alter of the sources saved nothing.
- **quaddiv, gate, bias, logic and reset** were not changed.
