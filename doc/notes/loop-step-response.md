# Step response slower and less damped than the blocks predicted

## What we saw

In the first whole transistor lock at tt the error went from -500 ps to -250 ps in ten reference cycles and overshot to +112 ps (22% of the start error) at about 0.4 us. A loop with the measured Icp, KVCO, R, C1 and a C2 of 0.31 to 0.74 pF, pulse by pulse, reaches -172 to -205 ps in ten cycles and overshoots 9 to 10%.

## Cause

The varactors' gates were fed through 50 kOhm from the ladder taps vb0 to vb2, and the taps had no capacitor and sat a few hundred kOhm from the rails. Part of the varactor capacitance therefore reached vctrl only through a large resistance, and the gates' bias followed vctrl inside the loop band. The oscillator follows the voltage across the varactors, so its tuning lagged vctrl, and the load on vctrl below a few MHz was larger than any single C2.

An AC run of vctrl's load at tt before the fix (VCO and pump together at band 12 and 0.95 V, filter apart, schematic, 2026-12-22) read 0.93 pF at 0.3 MHz, 0.59 pF at 2 MHz, 0.44 pF at 10 MHz and 0.40 pF at 50 MHz. Fitted as 0.41 pF direct and 0.29 pF through 169 kOhm, and with the model's tuning following the voltage across that branch, model/pll.py gives for a 100 ps step at tt (Icp 121.1 uA, R 43.97 kOhm, C1 20.04 pF, KVCO 52 MHz/V):

| vctrl load in the model | error after ten cycles | overshoot | bandwidth | peaking |
|---|---|---|---|---|
| C2 0.5 pF (plan) | 42% | 9.7% at cycle 49 | 1.93 MHz | 0.88 dB |
| C2 0.84 pF (filter plus the load at 2 MHz) | 48% | 11.3% at cycle 43 | 2.05 MHz | 0.98 dB |
| filter 0.252 pF, 0.41 pF direct, 0.29 pF through 169 kOhm, tuning lag | 56% | 17.1% at cycle 39 | 1.98 MHz | 1.28 dB |

Only the last row comes near the first lock (about 50% after ten cycles, 22% overshoot at about 0.4 us). Note that this fit lumps the pump's load with the oscillator's (see below), so it overstates the lag somewhat. The other suspects change less:
- the replica loop's ringing (case 15) has since been fixed in the pump, and the model takes Icp from the pump's charge per period against the lag at ±150 and ±450 ps, which also covers the pump's gain at long pulses;
- C2 alone (case 17) is the second row, which still misses.

## Fix

- The VCO now has a 4 pF MIM capacitor on each of vb0 to vb2, so each gate settles through its own 50 kOhm feed.
- The loop bench measures the oscillator's and the pump's loads on vctrl in separate AC runs. The pump's replica amplifier sees vctrl through 1 MOhm and 0.5 pF, which is a load but tunes nothing, so it joins C2 at the crossover. Only the oscillator's load is fitted as the varactor branch (c_var_fast, c_var_branch, r_var_branch of the model's Corner), and the behavioural stand-in of the settling run uses the same fit.

With the tap capacitors, at tt (band 9, vctrl 0.941 V, schematic, 2026-12-22), the oscillator alone loads vctrl with 0.538 pF at the 1.41 MHz crossover, fitted as 0.355 pF direct and 0.185 pF through 92 kOhm (17 ns, the gate feed). The pump adds 0.106 pF and the filter 0.007 pF, since its drawn C2 has gone. With these values the model gives 46% after ten cycles and 10.9% overshoot at cycle 42, a bandwidth of 2.09 MHz and 0.95 dB of peaking.

On transistors at tt after the fix, half the difference of two whole-PLL runs started in lock with a +100 ps and a -100 ps step (hand runs of the loop bench's step decks, eleven compared edges, 2026-12-22) was 44.4% of the step after ten cycles, within 1.25% of the step of the model's response at every cycle. The behavioural settling run from -500 ps on the same fit overshot 48 ps (9.6%) at cycle 40. Both runs started in lock also drift, which is a separate effect of the oscillator's start-up and cancels in the difference (doc/loop.md).

## Later

The 4 pF tap capacitors were taken out again when they turned out to hold a slow drift of the oscillator after start-up. The gates are now fed through 20 kOhm from a ladder of about 160 uA, and their charge settles in about 10 ns without a capacitor on any tap (see the vco-varactor-tap-drift note). The loop and model benches still fit the oscillator's load as the varactor branch at each corner: at tt in run C3 (.ci/run of commit 9bd3f1f, 2026-12-22) the loop bench fitted 0.304 pF in parallel with 0.134 pF through 66.7 kOhm, and the 25-cycle step run agreed with the model within 17.07% of the step.
