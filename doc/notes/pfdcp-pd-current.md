# PFD kept switching with pd high

## What we saw

The whole-PLL pd deck (benches/pd.sp, tt, schematic, 2026-12-22) read 109.9 uA with pd high and the reference running, of which the PFD drew 31.7 uA. A deck of the PFD alone with pd high, ref at 100 MHz through 50 Ohm and fb held low gave 30.9 uA at tt, and up stayed high from the first reference edge on.

## Cause

The pfd cell had no pd port. Every reference edge ran through the input stage, the set and reset gates and the lock window's delay line, which together take the equivalent of 0.17 pF charged to vdd every reference cycle. With fb stopped nothing clears the up flip-flop, so up stayed high after the first edge. The pump is parked by cp_en in power-down, so this costs no charge on vctrl, but the state at the release of pd was arbitrary.

## Fix

The cell has a pd port after vss. pd acts in two places, and both act alike on the ref and fb sides so the paths stay matched:

- The first inverter of each input stage is a NOR with pd. pd holds ref_clock and fb_clock high, so nothing behind the input stages switches.
- The done inverter of each flip-flop is a NAND with pd_bar. pd then holds the reset on, which clears both flip-flops and keeps up and dn low. The delay lines' copies of the done gate are the same NAND with the second input tied high.

Holding the clocks high alone is not enough. If pd rises while ref_clock is already high and fb_clock is low, only the dn flip-flop gets an edge, and after the reset dn would stay high.

The NOR's series pull-up must be as strong as the old single 0.42 um pfet, or the stage's trip point (0.38 vdd) moves and with it the edge-rate cancellation. We tried both pfets at 0.84 um first. The larger input pfet slowed fb_clk at the pin by 2.4 ps and moved the static phase error by about 2 ps. The input pfet is now 0.56 um and the static pd pfet 1.68 um. A stacked pair of 2 um nfets in the done gate made the reset overlap 10 ps longer, so the switching nfet is now 1.5 um over a 3 um static one.

| pfdcp figure, tt (schematic, 2026-12-22) | before | pfets 0.84 / 0.84, done nfets 2 / 2 | final |
|---|---|---|---|
| static phase error (ps) | -6.19 | -8.15 | -6.99 |
| fb minus ref path delay (ps) | 7.30 | 8.13 | 7.65 |
| fb_clk edge at the PFD pin (ps) | 150.2 | 152.6 | 151.0 |
| reset overlap (ps) | 182.3 | 192.8 | 187.8 |
| lock window margins, fb late / fb early (ps) | 105.9 / 103.2 | 102.2 / 100.4 | 106.3 / 104.1 |
| reference spur (dBc) | -79.7 | -86.1 | -81.2 |
| replica kick damping, worst | 0.71 | 0.71 | 0.71 |

The "before" column is the same bench on the old cell, run the same day on the same tree. The PFD alone with pd high now draws 0.017 / 0.139 / 0.0014 uA (tt / ss / ff) with the reference running, with up and dn below 3 uV. With pd raised while fb is high and ref is low, up and dn stayed low through the 40 ns of power-down, and the first cycle after the release matched the cycles before it within 4 ps.

With the VCO's own pd header in as well, the whole-PLL pd deck (`signoff sim` of a configuration holding only that deck, schematic, 2026-12-22, about 05:20 UTC) reads 1.20 / 4.16 / 0.36 uA at tt / ss / ff, against the 50 uA row. On the tree of about 06:15 UTC, with the new converters, it reads 1.30 / 4.36 / 0.39 uA.
