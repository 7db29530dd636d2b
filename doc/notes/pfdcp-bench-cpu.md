# pfdcp bench over its CPU budget

## What we saw

The first complete version of the pfdcp bench took 419 CPU seconds at tt (2026-12-22), against a budget of 90 s a run. The lock window was found by bisection with the PFD and pump in every run, the currents were read after four cycles, and each oscillator run carried the comparator and four converters.

## Attempts

| version | tt | notes |
|---|---|---|
| first | 419 s | window bisection 102 s, each oscillator deck 126 to 130 s |
| window from timing margins in the phase runs, converters and comparator off the tank, short current runs | 107 s | two oscillator decks because the preset band was three codes off |
| hold run dropped for the gate's RC, pump runs at 50 ps steps, divider search with the PFD attached | 100.5 s at tt, 166 s at ff | phase 42 s and oscillator 47 s at tt; at ff the phase runs took a second placement (95 s) and the oscillator two decks (58 s) |

| the same, with model/presets.py's bands right (signoff sim, 2026-12-22) | 69.5 s at tt, 59.8 s at ss, 74.3 s at ff | mismatch samples at tt 23 to 45 s |

A mismatch sample runs the phase deck alone.

## Cause

The PFD with its delay lines and the divider at 1.6 GHz cost about 1.1 CPU seconds per simulated nanosecond, and the oscillator about 0.7 s/ns at 6.25 ps steps. The phase runs need a search run and two cycles after a start cycle, and the oscillator needs two runs at the right band. The run meets 90 s when the preset band is right. A preset band off 3.2 GHz or a divider whose first edge is off its period adds a second deck.
