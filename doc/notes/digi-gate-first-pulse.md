# Gated buffer: short first pulse after enable

The first gated buffer cut gave a narrowest pulse of 34% of the period at tt. Every window of the gate bench started with a high pulse of 214 ps instead of about 310 ps.

The local clock inverters were minimum size and drove ten pass gates, so clk_b and the flop clock lagged clk by up to 200 ps. The gate latch was still transparent after clk had risen, and the enable reached the output nand in the high phase. The weak NOR outputs of the flops also fought the latch keeper through the overlapping pass gates, which slowed the latch further.

We fixed it as follows:

- The latch pass gate takes clk itself and a clk_b from its own small inverter, so the latch opens and closes within about 25 ps of the clk edges at tt.
- The flops run on a separate, larger clk_b and flop_clk pair that switches later than the latch clocks.
- Keepers are weak (0.42 um) and the latch is fed from a strong q2_b.

The gate now settles 109 ps after the falling edge at tt, 138 ps at ss and 88 ps at ff, which leaves 174 ps before the next rising edge at ss. The narrowest pulse is 48.7 to 49.5% over tt, ss and ff.

While balancing the output, we found that the high time of out follows the pull-up of the output nand closely. With 0.84 um pfets the high pulse was 337 ps and the low pulse 288 ps at ss. With 1.26 um pfets the two are within 7 ps of each other at ss and 16 ps at ff.
