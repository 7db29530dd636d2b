# Closed-form tail and device ISF miss the kicks

## What we saw

The isf bench at tt (schematic, cur 4, tail 4, band 12, run ending 01:14 UTC on 2026-12-22) compared each analytic term with 20 kicks. The tank term (12) was within 0.71 dB, but the closed forms of the tail and device terms were far off:

| term | error, closed form (dB) | rms measured | rms closed form |
|---|---|---|---|
| NMOS tail (14) | 20.95 | 0.176 | 0.016 |
| PMOS tail (14) | 8.78 | 0.140 | 0.051 |
| worst device (16), (17) | 3.54 | 0.392 | 0.351 |

The limits are 2 dB for the tails and 2 dB for the devices.

## Cause

The tail nodes hardly swing at 2f0 in our VCO: 12.5 mV on ns and 40 mV on ps, against A1 = 1.52 V on the tank. The tail networks themselves resonate close to 2f0 (their capacitances read 1.09 pF and 1.39 pF against 0.6 nH), so the small swing is not a detuning of the banks. (14) keeps only the tail voltage's own 2f0 term, which scales with A2/A1 and is nearly zero here. A kick on a tail node still moves the phase, because while one device of the pair is on, the charge is shared with the tank through it. That is the f(φ) term of (6) in the paper's Section III-A, which the closed form drops. The measured tail ISF is about -0.25 sin 2φ on ns, the shape of that term.

## Fix

We use the complete tail terms, (6) with f from (13) taken through (A.2), and for the devices the drain term of (16) and (17) with the complete tail term for the source. The closed forms are still computed and printed (`*_closed_error_db`).

| attempt | model | NMOS tail (dB) | PMOS tail (dB) | worst device (dB) |
|---|---|---|---|---|
| 1 | (14), (16), (17) as written | 20.95 | 8.78 | 3.54 |
| 2 | complete terms, C2 = 1/((2ω0)² L2) | 3.19 | 1.81 | 1.42 |
| 3 | complete terms, C2 from the tail network's admittance at 2f0 | 3.22 | 1.85 | 1.43 |

Attempt 2 is the tt run ending 01:04 UTC and attempt 3 the one ending 01:14 UTC, both on 2026-12-22 (attempt 1 is the closed-form column of the second). The tank and both device pairs now meet their limits at tt. The NMOS tail term is still 27% low in rms (0.128 against 0.176), so tail_error_db misses its 2 dB limit. The sharing term assumes the kicked charge divides between C2n and 2C1, and our wide NMOS pair and the single-ended bank may not hold that split.

Later runs with the VCO's cells of that hour (ending 01:43, 01:53 and 02:02 UTC) read 2.70, 5.30 and 1.72 dB on the NMOS tail, 2.05, 2.79 and 1.45 dB on the PMOS tail and 1.46, 1.75 and 1.28 dB on the worst device, at tt, ss and ff. The NMOS tail misses at tt and ss, and the PMOS tail now also misses at tt and ss by under 0.8 dB.

With the noise sources added (commit 4e25433, runs ending 17:58, 18:01 and 18:03 UTC on 2026-12-22 at ss, ff and tt), the kick figures are unchanged to within 0.006 dB: 2.430, 3.623 and 1.807 dB on the NMOS tail at tt, ss and ff, and 1.864, 2.024 and 1.287 dB on the PMOS tail.
