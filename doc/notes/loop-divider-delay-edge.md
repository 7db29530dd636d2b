# Loop bench divider delay one VCO period short

## What we saw

The loop bench gave a divider delay of 422.5 ps at tt in run C4, while the model bench gave 734.4 ps for the same chain. The difference is one VCO period (312.5 ps).

## Cause

The loop bench traced fb_clk back to the last rising edge of ck0_raw before it. The TSPC divider's input inverter turns a falling ck0_raw edge into its first stage's clock, so the edge that starts the count is the falling one, half a ck0_raw period (one VCO period) earlier. The model bench traces the chain stage by stage through the four TSPC clocks and was right.

## Fix

The loop bench's pre-runs now save the four TSPC clocks and trace the chain with the model bench's own function (`blocks.chain_delay`). In run L14T (loop bench at tt, commit 4672392, 2026-12-22) the delay reads 734.8 ps against 733.8 ps in the model bench, and 989.5 and 551.2 ps at ss and ff (runs L14S and L14F). The delay enters the model's open-loop phase and the stand-in's feedback edge, so the step comparison hardly moved (3.07, 1.39 and 0.56%).
