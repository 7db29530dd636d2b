.subckt vco_core vdd vss pd ib_vco fallback cur0 cur1 cur2 outp outn ns ps vt vdd_bias

* CROSS-COUPLED PAIRS
xmn1 outp outn ns vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28 $ wide, lowers the tank common mode for tail headroom
xmn2 outn outp ns vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28 $ wide, lowers the tank common mode for tail headroom
xmp1 outp outn ps ps sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ wide, leaves the tail source 0.35 V
xmp2 outn outp ps ps sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ wide, leaves the tail source 0.35 V

* TAIL CURRENT SOURCE
xmd ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.20 as=23.20 pd=169.28 ps=169.28 $ 100 uA diode at half the old density, for tail headroom
xmta vt ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=128 ad=185.60 as=185.60 pd=1354.24 ps=1354.24 $ base, 8 of 28 diode units
xmtb vt ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=128 ad=185.60 as=185.60 pd=1354.24 ps=1354.24 $ base, 8 of 28 diode units
xmtc vt ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=128 ad=185.60 as=185.60 pd=1354.24 ps=1354.24 $ base, 8 of 28 diode units
xmtd vt ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ base, 4 of 28 diode units, lifts cur 0 over the comparator's level 0 at ss
xctop vt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ Ctop, 5 pF

* CORE-CURRENT TRIM
* Each bit switches the gates of its own mirror segment between the diode and vdd, so no switch sits in the core current path.
xc0ip cur0_b cur0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xc0in cur0_b cur0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc0tn ib_vco cur0 g0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc0tp ib_vco cur0_b g0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc0off g0 cur0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the segment off
xmt0 vt g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 diode units
xc1ip cur1_b cur1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xc1in cur1_b cur1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc1tn ib_vco cur1 g1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc1tp ib_vco cur1_b g1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc1off g1 cur1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the segment off
xmt1a vt g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 8 diode units
xmt1b vt g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 8 diode units
xc2ip cur2_b cur2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xc2in cur2_b cur2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc2tn ib_vco cur2 g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc2tp ib_vco cur2_b g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, carries no DC
xc2off g2 cur2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the segment off
xmt2a vt g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 16 diode units
xmt2b vt g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 16 diode units
xmt2c vt g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 16 diode units
xmt2d vt g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 of 16 diode units

* FALLBACK SWITCHES
xi1p fallback_b fallback vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1n fallback_b fallback vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2p fallback_on fallback_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xcfb fallback_on vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, stops the switch gate riding above vdd on the tail swing
xi2n fallback_on fallback_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xmfn ns fallback_on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ about 13 ohm across L2n
xmfp ps fallback_b vt vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ about 20 ohm across L2p

* POWER-DOWN
* The clamps hold the tank at vss, which turns off the nfet pair and the comparator's followers. The lvt tail
* still leaks through the pfet pair into the clamps, about 16 uA at ff and 105 C.
xclampp outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small on the tank, holds it within 5 mV of vss against that leakage
xclampn outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small on the tank, holds it within 5 mV of vss against that leakage
xmpd vdd_bias pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=560 l=0.15 nf=112 ad=162.4 as=162.4 pd=1184.96 ps=1184.96 $ hvt, because a standard header leaked 23 uA at ff and 105 C, and wide for the same drop

* WIRING
cwoutp outp vss 10f $ estimated wire load, tank bus
cwoutn outn vss 10f $ estimated wire load, tank bus
cwns ns vss 5f $ estimated wire load
cwps ps vss 5f $ estimated wire load
cwvt vt vss 5f $ estimated wire load
cwbias vdd_bias vss 20f $ estimated wire load, rail to the banks and the ladder
.ends vco_core
