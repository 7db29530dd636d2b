.subckt vco vdd vss pd vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 outp outn

* CORE AND COILS
xcore vdd vss pd ib_vco fallback cur0 cur1 cur2 outp outn ns ps vt vdd_bias vco_core
xl1 outp outn vss coil_main
xl2n ns vss vss coil_tail
xl2p ps vt vss coil_tail

* TUNING
* The banks and the varactor take their bias from vdd_bias, which the core's header cuts off while pd is high.
xbank outp outn band0 band1 band2 band3 band4 vdd_bias vss vco_bank
xvar outp outn vctrl vdd_bias vss vco_varactor
xtailn ns tail0 tail1 tail2 vdd_bias vss tail_bank_n
xtailp ps tail0 tail1 tail2 vdd_bias vss tail_bank_p
.ends vco
