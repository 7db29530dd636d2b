.subckt tail_bank_n node tail0 tail1 tail2 vdd vss

* FIXED CAPACITANCE
xcfix node vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ puts the amplitude's top near code 3.5, with the pair and the fallback switch on the node

* BIT 0
xi0ap off0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi0an off0 tail0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi0bp vdd tail0 on0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi0bl on0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi0bn on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc0 node d0 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ unit, about 70 fF a unit
xsw0 d0 on0 vss vss sky130_fd_pr__nfet_01v8 w=62 l=0.15 nf=12 ad=17.98 as=17.98 pd=130.96 ps=130.96 $ 1 x 62 um, scaled with its capacitor
xru0 d0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd0 d0 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 1
xi1ap off1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1an off1 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi1bp vdd tail1 on1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi1bl on1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi1bn on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc1 node d1 sky130_fd_pr__cap_mim_m3_1 w=14.57 l=7.18 $ 2 units, about 70 fF a unit
xsw1 d1 on1 vss vss sky130_fd_pr__nfet_01v8 w=124 l=0.15 nf=24 ad=35.96 as=35.96 pd=261.92 ps=261.92 $ 2 x 62 um, scaled with its capacitor
xru1 d1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd1 d1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 2
xi2ap off2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi2an off2 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2bp vdd tail2 on2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi2bl on2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi2bn on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc2 node d2 sky130_fd_pr__cap_mim_m3_1 w=14.57 l=14.57 $ 4 units, about 70 fF a unit
xsw2 d2 on2 vss vss sky130_fd_pr__nfet_01v8 w=248 l=0.15 nf=48 ad=71.92 as=71.92 pd=523.84 ps=523.84 $ 4 x 62 um, scaled with its capacitor
xru2 d2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd2 d2 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

.ends tail_bank_n
