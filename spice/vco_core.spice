.subckt vco_core vdd vss ib_vco fallback outp outn ns ps vt

* CROSS-COUPLED PAIRS
xmn1 outp outn ns vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ start-up margin, sets the tank common mode
xmn2 outn outp ns vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ start-up margin, sets the tank common mode
xmp1 outp outn ps ps sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ wide, leaves the tail source 0.35 V
xmp2 outn outp ps ps sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ wide, leaves the tail source 0.35 V

* TAIL CURRENT SOURCE
xmd ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 100 uA diode, 0.76 V
xmt vt ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=192 ad=278.4 as=278.4 pd=2031.36 ps=2031.36 $ 24 diode fingers, 2.25 mA at 0.38 V
xctop vt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ Ctop, 5 pF

* FALLBACK SWITCHES
xi1p fallback_b fallback vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1n fallback_b fallback vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2p fallback_on fallback_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi2n fallback_on fallback_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xmfn ns fallback_on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ about 13 ohm across L2n
xmfp ps fallback_b vt vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ about 20 ohm across L2p

* WIRING
cwoutp outp vss 10f $ estimated wire load, tank bus
cwoutn outn vss 10f $ estimated wire load, tank bus
cwns ns vss 5f $ estimated wire load
cwps ps vss 5f $ estimated wire load
cwvt vt vss 5f $ estimated wire load
.ends vco_core
