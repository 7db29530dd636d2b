# Reference resistor of another width than the loop filter's

The bias block was first drawn with a w = 1 um res_high_po of 22.5 kOhm for the V-to-I reference, while the loop filter's 44 kOhm is four 0.69 um segments. Icp times R then depends on the ratio of two widths, whose line-width error does not cancel, which defeats the reason for setting the pump current with a resistor of the filter's type.

R_ref is now two segments of the filter's own geometry (res_high_po_0p69, l = 22.24 um, 11 kOhm each), so the reference is 22 kOhm and Icp times R is set by a ratio of identical segments. The reference current rose from 20.0 to 20.5 uA at tt.
