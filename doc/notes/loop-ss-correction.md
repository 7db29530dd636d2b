# Loop bench: the minus step at ss does not shrink in ten cycles

In run C1 (`.ci/run` of commit 00dbcee, 2026-12-22) the two transistor runs at ss were started in lock with the reference moved 100 ps either way. vctrl moved the right way in both runs (+21.8 mV after the plus step, -60.6 mV after the minus step), and the plus step fell from 99.8 to 18.4 ps in ten reference cycles. The minus step went from -100.2 to -106.8 ps, so the bench's correction test, which asks for a smaller error after ten cycles as well as the right vctrl move, reads 0 and lock_correction is unmet at ss.

Half the sum of the two runs, which the steps cancel out of, drifted from -0.2 ps to -117.6 ps over the 25 cycles. Both runs therefore share a frequency error of their own: the oscillator was not in lock at the preset vctrl when they started. At tt the same drift was -25 ps and both runs passed. A drift of 118 ps at the feedback in 250 ns is a mean frequency error of about 1.5 MHz at the VCO. The loop bench had seen a slow drift of the oscillator after start-up at tt (about 4 MHz over 120 ns, see the varactor tap note), but no run has probed the taps at ss, so that cause is not confirmed.

The fix belongs to the start of the runs, not to the test: the pre-run must find vctrl after the oscillator has settled, or the varactor taps must settle faster. Until then lock_correction stands in the pending list with this figure.
