# Loop started a whole period away

The first closed-loop runs, both the behavioural stand-in (transistor bias, PFD, pump and filter, behavioural oscillator and dividers) and the whole transistor deck, did not settle. The error grew from the 500 ps start to several nanoseconds, the loop slipped a cycle, and after 1.6 us it was still about 400 ps out. vctrl fell to 30 mV within 10 ns of enabling the pump.

The reference was started 500 ps ahead of a feedback edge, but the divider had already given feedback edges before the first reference edge. The PFD held dn from the earlier feedback edge, so the first reference edge only reset it, and from then on the PFD paired each feedback edge with the next reference edge, about 9.5 ns later. That is a valid steady state of a tri-state PFD with the pump frozen, and it read the 500 ps lead as a 9.5 ns lag.

The loop bench now starts the reference after the first feedback edges and puts it 500 ps behind them. Whatever state the PFD starts in, the first reference edge then clears it, and every later reference edge is paired with the feedback edge just before it. With this change the whole transistor loop locked at tt (start error 500 ps, under 50 ps after 0.70 us).

The behavioural stand-in (benches/montail_behavioural.spice, run by hand as `python3 -m model.loop --behavioural` at tt) locked with the same fix, to 9.0 ps over the last 20 cycles, before the whole transistor deck was run again. The blocks were then all swapped in at once rather than one at a time, since a stand-in run already took 7 to 11 minutes of CPU.
