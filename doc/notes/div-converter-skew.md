# Quadrature skew under mismatch: the converters dominate

The divider alone meets the skew row with margin, but the skew at the CMOS outputs does not. We ran 30 mismatch samples of the quadrature bench at ss_mm, 1.71 V and 105 °C, with a 3.2 GHz drive (schematic with estimated wire loads).

| where | mean (ps) | sigma (ps) | mean - 3 sigma (ps) | mean + 3 sigma (ps) |
|---|---|---|---|---|
| CML outputs (skew_cml_ps, qp/qn against ip/in) | 0.09 | 0.45 | -1.25 | 1.42 |
| CMOS outputs (skew_ps, ck90 against ck0) | 0.15 | 2.44 | -7.17 | 7.47 |

The first cut was much worse. With 0.84/2.1 um self-biased inverters in the converters, the CMOS skew had a sigma of 7.7 ps (12 samples).

## What sets the converter skew

We found the contributors by putting a 20 mV offset on the gate of one device at a time at ss and reading the shift of the ck0 edge. The rising edge of ck0 runs through the first-stage pfet, the second-stage nfet and the output pfet on the side that drives out, and those three devices carry most of the error. The first stage is a class-A inverter at low overdrive, driven by the falling CML edge at about 9 mV/ps. At ss its output rises at only about 15 mV/ps and the output of the converter at about 17 mV/ps, so every threshold offset and every drive mismatch along that path turns into picoseconds. The self-biasing removes the static offset of the first stage but not the shift of its output level against the threshold of the next stage.

We compared the following changes with the same offset method. Changes that helped, at about the same current:

- A larger first stage (2.2/5.5 um), which costs bias current.
- A second-stage nfet of 2/0.25 um in place of 1.26/0.15 um. The kit's nfet mismatch model adds a penalty for short and narrow devices on top of the area law, and the long device cut that term by half.

Changes that did not help:

- Moving the cross-coupled keepers to the first-stage outputs. The hysteresis they add made the skew 13% worse with the present keepers and 1.7 to 3.5 times worse with larger ones.
- An AC-coupled, self-biased second stage. It removed the first-stage level shift but added about 0.06 mA per converter, and the sigma improved by only about 10%.
- A larger output driver, which loads the second stage and moves the error there.

Scaling the whole converter lowers the sigma only as the square root of its area and current. By that law, 1 ps at the CMOS outputs would need roughly seven times the present 0.33 mA per converter.

## Divider

In the divider the clock pairs, the track pairs and the load resistors set the skew. Narrow res_high_po loads carry a large head-resistance mismatch, so the loads are 5.73 um wide. With 2.85 um loads, 24 um clock pairs and 12 um data pairs, the CML skew sigma was 1.0 ps (16 samples). Wider loads alone brought it to 0.73 ps, and 36 um clock pairs with 16 um track and hold pairs brought it to 0.43 ps.

## Open point

The specification's skew row names the extracted divider, which the CML figure measures. If the row is applied at the CMOS outputs, it fails by more than a factor of two with these converters. Closing that would need a skew trim or a different converter, and we have not done either.
