# Oscillator tuned alone reads off the whole deck

Tuning the band and vctrl on the whole PLL deck cost about 30 s of CPU per 40 ns run, so the tuning runs now use the oscillator with its real loads only (bias, amplitude comparator, quadrature divider and the four converters). At tt these put 3.2 GHz at vctrl 1.050 V, while the whole deck needed 1.072 V, about 1.3 MHz apart.

The difference comes from the blocks the short deck leaves out, which load the converters and so the divider's clock pair. The loop bench therefore measures the tank frequency again in its pre-run of the whole deck, corrects vctrl by the measured KVCO while it is more than 0.2 MHz off, and repeats the pre-run with the corrected value.
