.subckt loop_filter vctrl vss

* ZERO RESISTOR
* Same 0.69 um res_high_po as the bias reference, so Icp times R follows the supply only.
xr1 vctrl filter_a vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ 11 kOhm segment, four make 44 kOhm
xr2 filter_a filter_b vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ 11 kOhm segment, four make 44 kOhm
xr3 filter_b filter_c vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ 11 kOhm segment, four make 44 kOhm
xr4 filter_c filter_zero vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ 11 kOhm segment, four make 44 kOhm

* C1
xc1_1 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_2 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_3 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_4 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_5 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_6 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_7 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_8 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_9 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_10 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_11 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_12 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_13 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_14 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_15 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_16 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_17 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_18 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_19 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF
xc1_20 filter_zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF plate, twenty make 25 pF

* C2
* No capacitor is drawn for C2. At 10 MHz the VCO's varactor wells put 0.45 pF on vctrl at tt and the pump
* output and resistor end about 0.08 pF, which puts the third pole near 7 MHz.

* WIRE LOADS
cwvctrl vctrl vss 5f $ estimated wire load across the filter
cwfilter_zero filter_zero vss 5f $ estimated wire load across the C1 array
.ends loop_filter
