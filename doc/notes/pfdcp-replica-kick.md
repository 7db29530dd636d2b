# Replica amplifier followed the pulse steps on vctrl

## What we saw

With the filter free, the charge per cycle between -20 and 20 ps rose 0.81 times as fast as Icp times the offset at ff, 0.91 times at tt and 1.23 times at ss. The same runs with vctrl held by a source gave 1.18 to 1.20 at all three corners. Each pulse steps vctrl by several mV across C2 (66 mV for a 200 ps offset). The replica amplifier saw the step on its vctrl input and, through its zero resistor, moved the sink gate for the rest of the cycle. How far it moved depended on the amplifier's speed, hence the corner spread.

## Fix

The amplifier now sees vctrl through eight 125 kOhm res_high_po segments and 0.5 pF (0.5 us). The same runs then gave 1.02 to 1.04 at tt, ss and ff. The replica node follows a 100 mV step of vctrl with a time constant of about 0.6 us and no overshoot.
