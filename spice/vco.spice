.subckt vco vdd vss vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 outp outn

* CORE AND COILS
xcore vdd vss ib_vco fallback cur0 cur1 cur2 outp outn ns ps vt vco_core
xl1 outp outn vss coil_main
xl2n ns vss vss coil_tail
xl2p ps vt vss coil_tail

* TUNING
xbank outp outn band0 band1 band2 band3 band4 vdd vss vco_bank
xvar outp outn vctrl vdd vss vco_varactor
xtailn ns tail0 tail1 tail2 vdd vss tail_bank_n
xtailp ps tail0 tail1 tail2 vdd vss tail_bank_p
.ends vco
