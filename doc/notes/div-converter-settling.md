# Converter bias settling and the measured skew

The first converter used a 50 kOhm feedback resistor around each self-biased inverter. At ss the input bias took several nanoseconds to settle after the start, and the measured skew depended on when the bench started to measure: -1.3 ps after 3 ns and -0.13 ps after 5 ns, with the same circuit.

With large input swing the inverter has little small-signal gain, so the coupling capacitor recharges through nearly the whole feedback resistor (about 2.5 ns with 50 fF). We cut the resistor to 21 kOhm. The skew at ss now reads -0.018 ps when measured after 3 ns, -0.001 ps after 4 ns and below 0.001 ps after 6 ns. The bench measures from 4 ns. The RC corner of 21 kOhm and 50 fF is 150 MHz, well below the lowest output frequency of 1.3 GHz.
