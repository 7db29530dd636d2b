.subckt amp_cmp vdd vss inp inn ib_cmp strobe level0 level1 level2 level3 level4 level5 level6 ok

* BIAS
* The preamplifier's tail mirrors its own diode, fed through a second mirror, because its drain follows the
* inputs and its overlap capacitance kicked ib_cmp, and with it the string current, on every step of the
* amplitude.
xbdiode ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA in, 5 uA a finger
xbreplica replica ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ takes the string current out of the replica
xbstring pbias ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA for the string
xbpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ lvt for headroom
xbpsource tap15 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA down the string
xbaux aux ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
xbauxdiode aux aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
xbauxsource pre_gate aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
xbprediode pre_gate pre_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
xbpre pre_tail pre_gate vss vss sky130_fd_pr__nfet_01v8 w=28 l=3 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ 20 uA preamplifier tail
cwbias ib_cmp vss 5f $ estimated wire load

* COMMON MODE
xrcmp inp common vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, about 4 fF on the tank
xrcmn inn common vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, about 4 fF on the tank
xccommon common vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, filters the 2f ripple
cwinp inp vss 5f $ estimated wire load
cwinn inn vss 5f $ estimated wire load

* PEAK DETECTOR
* The followers and cascodes sit in isolated p-wells on deep n-well with the body on the source. With the
* body on vss the peak node lost a body-effect share of the swing.
* The cascode holds the followers' drains about 0.6 V under vdd, because the tank's trough goes below vss
* and a drain at vdd put 2.01 V from gate to drain at 1.89 V.
xdcascode vdd vdd follow follow sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low drop at the top amplitudes of ss
xcfollow follow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, feeds the followers' current pulses
xdp follow inp peak peak sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the tank
xdn follow inn peak peak sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the tank
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF hold
xrdroop peak vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, the hold node settles in a few ns
cwpeak peak vss 2f $ estimated wire load

* HOLD RESET
* From the latched decision to the strobe's fall, a second 50 kOhm pulls the hold node down, so the next
* decision always finds it charged from below to the present peak.
xdonepa decided pass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2, light load on the StrongARM
xdonepb decided fail_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2, light load on the StrongARM
xdonena decided pass_b donem vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
xdonenb donem fail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
xreset peak decided reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the resistor sets the current
xrreset reset_mid vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, doubles the droop
cwdecided decided vss 2f $ estimated wire load

* REPLICA DETECTOR
* The replica runs at about 30 uA, because at that current its drift with temperature matches the
* detector's. At the detector's own current the levels moved 4% between ss and ff.
xrcascode vdd vdd replica_follow replica_follow sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xdcascode
xcreplica_follow replica_follow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ copy of xcfollow
xrp replica_follow common replica replica sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdp
xrn replica_follow common replica replica sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdn
xrrdroop replica vss vss sky130_fd_pr__res_high_po_0p35 l=7 $ 7 kOhm, about 30 uA
xcreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, steadies the string's foot
cwreplica replica vss 2f $ estimated wire load

* FINE STRING
* Every tap sits the string current times its resistance above the replica. The string current is the
* reference's vdd/4 over R_ref, so the levels follow vdd and the ratio of the string to R_ref sets the
* full scale. Scale every length of both strings alike to move it.
* The string current leaves through the fine tap that the fine code picks, so every coarse tap rises by
* one fine segment a code. Each path crosses three equal switches, whose drop is common to all codes.
xf1 sink0 sink1 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf2 sink1 sink2 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf3 sink2 sink3 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf4 sink3 sink4 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf5 sink4 sink5 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf6 sink5 sink6 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%
xf7 sink6 sink7 vss sky130_fd_pr__res_high_po w=5 l=1.20 $ 159 Ohm, one fine step of 0.27%

* COARSE STRING
* Lengths come from the detector's measured transfer at tt, so they creep up with the level.
xs0 sink0 tap0 vss sky130_fd_pr__res_high_po w=1 l=104.92 $ 34.7 kOhm, level 0 at 60%, less the switch drop
xs1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1 l=27.19 $ 9.3 kOhm, to 76%
xs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=25.85 $ 8.8 kOhm, to 91%
xs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=2.74 $ 1.28 kOhm, eight fine steps
xs4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=2.74 $ 1.28 kOhm, eight fine steps
xs5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=2.74 $ 1.28 kOhm, eight fine steps
xs6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs11 tap10 tap11 vss sky130_fd_pr__res_high_po w=1 l=2.75 $ 1.28 kOhm, eight fine steps
xs12 tap11 tap12 vss sky130_fd_pr__res_high_po w=1 l=2.74 $ 1.28 kOhm, eight fine steps
xs13 tap12 tap13 vss sky130_fd_pr__res_high_po w=1 l=2.74 $ 1.28 kOhm, eight fine steps
xs14 tap13 tap14 vss sky130_fd_pr__res_high_po w=1 l=2.73 $ 1.28 kOhm, eight fine steps
xs15 tap14 tap15 vss sky130_fd_pr__res_high_po w=1 l=2.72 $ 1.27 kOhm, eight fine steps
cwtap15 tap15 vss 2f $ estimated wire load

* LEVEL INVERTERS
xil0p level0_b level0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil0n level0_b level0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil1p level1_b level1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil1n level1_b level1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil2p level2_b level2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil2n level2_b level2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil3p level3_b level3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil3n level3_b level3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil4p level4_b level4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil4n level4_b level4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil5p level5_b level5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil5n level5_b level5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil6p level6_b level6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil6n level6_b level6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter

* FINE SELECT
xfa0 fa0 level0_b sink0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa1 fa0 level0 sink1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa2 fa1 level0_b sink2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa3 fa1 level0 sink3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa4 fa2 level0_b sink4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa5 fa2 level0 sink5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa6 fa3 level0_b sink6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfa7 fa3 level0 sink7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfb0 fb0 level1_b fa0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfb1 fb0 level1 fa1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfb2 fb1 level1_b fa2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfb3 fb1 level1 fa3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfc0 replica level2_b fb0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current
xfc1 replica level2 fb1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the string current

* COARSE SELECT
xca0n ca0 level3_b tap0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca0p ca0 level3 tap0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca1n ca0 level3 tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca1p ca0 level3_b tap1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca2n ca1 level3_b tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca2p ca1 level3 tap2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca3n ca1 level3 tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca3p ca1 level3_b tap3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca4n ca2 level3_b tap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca4p ca2 level3 tap4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca5n ca2 level3 tap5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca5p ca2 level3_b tap5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca6n ca3 level3_b tap6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca6p ca3 level3 tap6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca7n ca3 level3 tap7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca7p ca3 level3_b tap7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca8n ca4 level3_b tap8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca8p ca4 level3 tap8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca9n ca4 level3 tap9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca9p ca4 level3_b tap9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca10n ca5 level3_b tap10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca10p ca5 level3 tap10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca11n ca5 level3 tap11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca11p ca5 level3_b tap11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca12n ca6 level3_b tap12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca12p ca6 level3 tap12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca13n ca6 level3 tap13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca13p ca6 level3_b tap13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca14n ca7 level3_b tap14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca14p ca7 level3 tap14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xca15n ca7 level3 tap15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xca15p ca7 level3_b tap15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb0n cb0 level4_b ca0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb0p cb0 level4 ca0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb1n cb0 level4 ca1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb1p cb0 level4_b ca1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb2n cb1 level4_b ca2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb2p cb1 level4 ca2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb3n cb1 level4 ca3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb3p cb1 level4_b ca3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb4n cb2 level4_b ca4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb4p cb2 level4 ca4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb5n cb2 level4 ca5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb5p cb2 level4_b ca5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb6n cb3 level4_b ca6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb6p cb3 level4 ca6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcb7n cb3 level4 ca7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcb7p cb3 level4_b ca7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcc0n cc0 level5_b cb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcc0p cc0 level5 cb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcc1n cc0 level5 cb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcc1p cc0 level5_b cb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcc2n cc1 level5_b cb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcc2p cc1 level5 cb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcc3n cc1 level5 cb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcc3p cc1 level5_b cb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcd0n threshold level6_b cc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcd0p threshold level6 cc0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
xcd1n threshold level6 cc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, sized for settling
xcd1p threshold level6_b cc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at the top taps
* The threshold node carries no capacitor, so a jump of the level settles within the calibration's
* 16-cycle wait. The preamplifier keeps the StrongARM's kick off it.
cwthreshold threshold vss 5f $ estimated wire load

* RIPPLE FILTER
* The hold node droops between tank peaks, and a strobe lands at any phase of that sawtooth. The filter
* leaves about 0.25 mV of it at the preamplifier.
xrfpeak peak peak_filtered vss sky130_fd_pr__res_high_po w=1 l=60.4 $ 20 kOhm, 1 ns with the cap
xcfpeak peak_filtered vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 0.05 pF

* PREAMPLIFIER
* The StrongARM's kickback lands on these resistive outputs, which recover in under a ns, and not on
* the hold and threshold nodes. Driven directly, the decision-dependent kick moved the trips by 2.7%.
xprep pre_p peak_filtered pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the 0.6 V input of the lowest level
xpren pre_n threshold pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the 0.6 V input of the lowest level
xrprep vdd pre_p vss sky130_fd_pr__res_high_po w=1 l=183.5 $ 60 kOhm, outputs near 1.2 V, gain about 7
xrpren vdd pre_n vss sky130_fd_pr__res_high_po w=1 l=183.5 $ 60 kOhm, outputs near 1.2 V, gain about 7
cwprep pre_p vss 2f $ estimated wire load
cwpren pre_n vss 2f $ estimated wire load

* STROBE BUFFER
xsb1p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the strobe pin
xsb1n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the strobe pin
xsb2p evaluate strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and two resets
xsb2n evaluate strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and two resets
xcstrobe_b strobe_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, holds the strobe's kick-through under the supply
cwevaluate evaluate vss 5f $ estimated wire load

* STRONGARM
* pre_n rises above pre_p when the peak is above the threshold, so pass_b falls. The outputs carry 8 fF
* each, because the reset edge kicked the high side 75 mV over the supply.
xtail tail evaluate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast evaluate
xinp dp pre_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inputs near 1.2 V, small for little kick
xinn dn pre_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inputs near 1.2 V, small for little kick
xregn1 pass_b fail_b dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xregn2 fail_b pass_b dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xregp1 pass_b fail_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xregp2 fail_b pass_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xrst1 pass_b evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset high while strobe is low
xrst2 fail_b evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset high while strobe is low
cwpass pass_b vss 2f $ estimated wire load
xcpass pass_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwfail fail_b vss 2f $ estimated wire load
xcfail fail_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF

* SR LATCH
* Two inverters stand between the StrongARM and the latch. Loaded directly by the latch, the outputs saw a
* load that followed the last decision, and the trip moved by 0.5% with the decisions before it.
* Every node from here to okq_b carries 8 fF, because at ff and -40 C the fast edges kicked the high side
* of each gate up to 0.1 V over the supply. The set and clear inputs sit at the bottom of the NAND stacks,
* so the node inside a stack is held at vss between decisions.
xipp pass pass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the StrongARM
xipn pass pass_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the StrongARM
xifp fail fail_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the StrongARM
xifn fail fail_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the StrongARM
xsetp set_b pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xsetn set_b pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclrp clear_b fail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclrn clear_b fail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xn1pa okq set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
xn1pb okq okq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
xn1na okq okq_b n1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
xn1nb n1m set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
xn2pa okq_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
xn2pb okq_b okq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2
xn2na okq_b okq n2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
xn2nb n2m clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 series pair
cwset set_b vss 2f $ estimated wire load
xcset set_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwclear clear_b vss 2f $ estimated wire load
xcclear clear_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwpassbuffer pass vss 2f $ estimated wire load
xcpassbuffer pass vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwfailbuffer fail vss 2f $ estimated wire load
xcfailbuffer fail vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwokq okq vss 2f $ estimated wire load
xcokq okq vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwn1m n1m vss 2f $ estimated wire load
xcn1m n1m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwn2m n2m vss 2f $ estimated wire load
xcn2m n2m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
cwokq_b okq_b vss 2f $ estimated wire load
xcokq_b okq_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF

* OUTPUT
xo1p ok_b okq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pin load off the latch
xo1n ok_b okq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the pin load off the latch
xo2p ok ok_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic pin
xo2n ok ok_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic pin
cwok ok vss 5f $ estimated wire load

.ends amp_cmp
