# Band check mixed fitted and simulated band ends

## What we saw

With a fourth varactor slice on a tap at 0.84 vdd, the vco bench at ss stopped with "band 15 is not below band 14" (schematic, 2026-12-22, see the note on KVCO droop). The bench fitted the bank in 1/f^2 from the single-bit bands at the top of the pump window, anchored the bottom of the window on band 31 alone, and then replaced the two band ends that set the least fitted overlap with simulated ones. The simulated bottom of band 15 lay about 45 MHz above the fit, so band 15's centre, half simulated and half fitted, rose above band 14's fitted centre.

We then simulated every band at both ends of the window in both modes at ss (cur 7, tail code 3, vctrl 0.35 and 1.36 V, 128 starts of 7.5 ns with the bench's deck but without the hsa start-up file that signoff gives ngspice, schematic, 2026-12-22, varactor of commit 04e6b8c) and compared them with the fits.

| fit | largest miss, tail mode | largest miss, fallback |
|---|---|---|
| single-bit terms at the top, one offset at each end | about 45 MHz (earlier run) | |
| exact through bands 0, 1, 2, 4, 8, 16 and 31 with one curvature term, scaled at each end through that end's bands 0 and 31 | 5.1 MHz (band 15, bottom) | 12.4 MHz (band 15, top) |

The band step there is 17 to 34 MHz. The least overlap is flat across the bank (every even pair sits within 2% of the others), so no fit can name the least pair with certainty, but the fitted shares of the even pairs were within 4% of the simulated ones in tail mode and 12% too high in fallback.

## Cause

The varactor's share of the tank depends on the swing, and the swing changes with the band, so the bank does not add the same way at both ends of the window. A fitted end next to a simulated one then carries the whole misfit into a single pair.

## Fix

- The fit passes exactly through bands 0, 1, 2, 4, 8, 16 and 31 at the top of the window in tail mode, 1/f^2 = a (1 + X + c X^2), and at each other end and mode it keeps the bit terms and the curvature and is scaled through that end's own bands 0 and 31. That costs four more starts.
- A pair is judged wholly from simulated ends when both of its bands are simulated at both ends, and otherwise wholly from the fit. A fitted end never meets a simulated one.
- The least fitted pair is simulated at both ends of both bands. Every pair still judged from the fit counts as its fitted share less the fit's optimism (the most by which the fit overstated a simulated pair) and 5% of a step. When such a bound lies below the least simulated share, its pair is simulated next, up to two pairs in each mode.
- The figure is the least of the simulated shares and the fitted bounds, so it can understate the overlap but not overstate it. The bench prints which it was (overlap_tail_pair_simulated), the least simulated share, the number of bands simulated and the fit's optimism.

On the 128 stored ss ends (tests/cases/vco_band_ends_ss.json) the bench's rule takes 25 starts and reports 86.8% (tail) and 85.9% (fallback), against a true least overlap of 93.7% and 94.2%.
