# VCO current with pd high

## What we saw

The whole-PLL power-down deck (benches/pd.sp, run C1, tt, schematic) found the VCO drawing about 78 uA of the PLL's 142 uA with pd high, with the tail off. The specification's pd row allows 50 uA for the whole PLL.

## Cause

Nothing in the VCO saw pd. The bias of the switched capacitors and of the varactors stayed on:

- Each off bit of the band bank held both switch drains at vdd/2 through two 200 kohm dividers, 9 uA a bit.
- Each off bit of the two tail banks held its drain the same way, 4.5 uA a bit.
- The varactor ladder drew about 40 uA after it was widened.
- Each follower that holds an on switch's gate drew a few uA through its long load device.

## Fix

The vco subcircuit has a pd port after vss. A PMOS header in vco_core (480 um wide) feeds a local rail, vdd_bias, which supplies the band bank, both tail banks and the varactor ladder in place of vdd. pd high turns the header off, so every divider, follower and the ladder lose their supply. The mirror needs no switch, because the bias block stops ib_vco in power-down.

An operating-point deck of our own (VCO and bias block, pd high, schematic, 2026-12-22) gave the currents below into the VCO's supply. They are the same with the codes of the pd deck (band 16, tail code 4, fallback), with band 0 and tail code 0, and with band 31 and tail code 7.

| corner | pd high | header drop at pd low, band 0 and tail code 0 |
|---|---|---|
| tt | 0.064 uA | 3.6 mV |
| ss | 0.73 uA | 3.5 mV |
| ff | 0.011 uA | 3.7 mV |

The drop lowers the varactor taps by under 3 mV, which lowers the top slice's stress slightly. The first header (240 um) was checked with the vco bench at tt before the start-up drift fix, and every figure matched the previous run within 0.1% (overlap 51.5% against 51.6%, stress 1.931 V against 1.932 V, tail gain 4.18% against 4.17%, KVCO 45.97, 51.07 and 30.97 MHz/V). The header was then doubled for the larger bias currents of that fix.

## At the fast process and 105 C

At ff and 105 C the standard-Vt header leaked 23.5 uA with pd high, and the lvt tail mirror about 16 uA through the pairs. The header is now 560 um of pfet_01v8_hvt (16 pA/um of leakage there against 38 nA/um), and two 1 um nfets clamp the tank to vss while pd is high. The VCO then draws 15.5 uA at ff and 105 C, all of it the tail mirror's leakage through the pfet pair into the clamps, which no switch outside the tail path can stop (pd-hot-leakage note).

The vco bench at tt with the clamps and the hvt header (commit 6844b70, 2026-12-23) gave the same calibration as run C6 (cur 6, tail code 3, final band 10, preset_match 1), a final frequency of 3.1902 GHz against 3.1907 GHz, tail gain 3.91% against 3.92%, and stress 1.825 V (xmfn) and 1.907 V after the drift, as before. The clamps see at most 1.72 V, from the tank's peak to vss (1.70 V in the drift run at 1.89 V and -40 C), and the tank's trough (-0.05 V at worst) stays far from turning them on.
