# An in-lock cur step broke lock once the band bank lost less

## What we saw

In lock the logic strobed the top level every 1024 reference cycles and lowered cur by one code on a trip, with out_en high. After the band bank got its native followers, calibration ended on lower cur codes: cur 4 at tt and cur 0 at ff. At tt the calibrated amplitude (1.7165 V at tail code 3) sat 1.6% under the top level's trip (1.7448 V), so a small rise of the supply after calibration, or some cooling, trips it.

The vco bench's step deck (runs CV1 to CV3, 2026-12-25) holds the running oscillator at the calibrated codes at the final band's lock point, then sets cur one code lower, and compares its edges with the old clock:

| corner | step | settled frequency change | deviation within 40 ns | of it beyond the new frequency's ramp | beyond the ramp once settled |
|---|---|---|---|---|---|
| tt | cur 4 to 3 | +3.49 MHz | -269 ps | -226 ps | -260 ps |
| ss | cur 7 to 6 | +2.17 MHz | -24.6 ps | +2.3 ps | +2.3 ps |
| ff | cur 0, the trip's fault: fallback | -33.7 MHz | +391 ps | -31.2 ps | -29.9 ps |

With the logic bench's corner files regenerated from those runs, and the plant moving the VCO by the tt step when cur changes in a running loop, the case of the amplitude rising 14% in lock (run LD1, the RTL as it stood) stepped cur from 4 to 3, moved the feedback edge by 261 ps and dropped lock and out_en. At ff the trip found cur 0, entered the fault and kept the outputs off until run was cleared.

## Cause

The repaired bank loses less, so calibration ends on low cur codes, where each code adds its full trim current and the step turns a trim segment on against the mirror's diode (see the note on the cur step). The step at tt is a phase hit of hundreds of ps, not the small frequency step that the in-lock rule was written for, and at ff no lower code is left, so the rule's only move is the fault.

The benches had not shown it: the logic bench's curves came from a run on the old bank, where the same case stepped cur 7 to 4 with lock held, and its plant did not move the VCO when cur changed; the vco bench started afresh at every cur code and never changed cur in a running oscillator.

## Fix

In lock a top-level trip sets amp_high (bit 7 of TAIL) and changes no code, as the plan's rule asks: no VCO code changes while out_en is high. The check at the final band, before the long counts and with the outputs off, still lowers cur on a trip. An assertion in montail_ctrl reports any code change between two cycles with out_en high.

With the fix the same cases keep lock and out_en at tt and ff with no code change and a feedback edge that moves 0.001 ps (run LG2), and the vco bench's trip deck, the comparator strobed at the top level with the codes the rule then leaves, reads 0.346 / 0.285 / 0.113 ps at tt / ss / ff (row vco_inlock_trip, run C20).

## What this leaves

Nothing in lock now lowers the amplitude when supply and temperature raise it after calibration. Calibration's derate for that move is not built (pending list, vco_stress_drift), and the plan's checks of level 0 and the highest level in lock are not built either (pending list, inlock_comparator_checks).
