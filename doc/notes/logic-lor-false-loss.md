# Loss of reference flagged with the reference present

## Seen

The cocotb case with the ff amplitude curve and a final-band stress trip (logic bench, model plant, 2026-12-22) went to HOLD during amplitude calibration while the reference ran. The trace showed the fb_clk rising edge drifting later by 0.15 ns a cycle to +4.99 ns after the reference edge. Then fallback was set, the VCO sped up, and the edge came back to +4.90 ns. The loss flag rose two cycles later, and the sequencer restarted from step 1. The case still passed at first, because it only checked the final codes.

## Cause

The detector sampled the reference toggle once a period, on the falling fb_clk edge. Here that edge sat on the reference edge. The drift carried the sample past the edge, so one period read two toggles (no change). The frequency step then carried it back, so the next period read none. Two empty periods in a row are a loss. A phase drift alone or a frequency offset under 50% cannot do this, but a frequency step that reverses the drift at the sampling instant can, and band search and calibration step the frequency many times.

## Fix

The toggle is now sampled on both fb_clk edges, and a period counts as empty only when neither sampler saw a change. When one sampler sits on the reference edge, the other is half a period away and sees every toggle. The case now also fails on any HOLD with the reference present, and the cold start cases check the same. After the change no case shows a false loss.
