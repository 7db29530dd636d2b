# Pump freeze in lock came a period late

## Seen

In the cocotb case with a loss in each step (logic bench, model plant, tt, 2026-12-22), the pump was still enabled at the second cycle start after the missing reference edge while the loop was locked. The loss flag rose at the falling fb_clk edge 1.5 periods after the missing edge, so the pump ran dn for that time with no reference to end the pulse.

## Cause

In lock a single empty period declares the loss, but the toggle went through a two-flop synchroniser before it was compared, which added a period.

## Fix

In lock the falling fb_clk edge sits half a period from every reference edge, so the toggle is compared there directly, without the synchroniser. A missing edge now freezes the pump half a period after it. Out of lock the synchronised path and the two-period rule are unchanged, because the sample can sit on the reference edge there.
