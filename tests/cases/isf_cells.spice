.subckt vco vdd vss vctrl ib_vco band0 band1
+ fallback outp outn

* CORE
xcore vdd vss ib_vco fallback outp outn ns ps vt vco_core
xl1 outp outn vss coil_main $ tank coil
.ends vco
.subckt coil_main a b vss
l1 a x 2n $ coil
r1 x b 3.6
.ends coil_main
