.subckt tail_bank_p node tail0 tail1 tail2 vdd vss

* FIXED CAPACITANCE
xcfix node vss sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 $ puts the amplitude's top near code 3.5, with the pair and the fallback switch on the node

* BIT 0
xi0ap off0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi0an off0 tail0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi0bp vdd tail0 on0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi0bl on0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi0bn on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc0 node d0 sky130_fd_pr__cap_mim_m3_1 w=8.14 l=8.14 $ unit, about 90 fF a unit
xsw0 d0 on0 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.20 as=23.20 pd=169.28 ps=169.28 $ 1 x 80 um, scaled with its capacitor
xru0 d0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd0 d0 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 1
xi1ap off1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1an off1 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi1bp vdd tail1 on1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi1bl on1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi1bn on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc1 node d1 sky130_fd_pr__cap_mim_m3_1 w=16.51 l=8.14 $ 2 units, about 90 fF a unit
xsw1 d1 on1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.40 as=46.40 pd=338.56 ps=338.56 $ 2 x 80 um, scaled with its capacitor
xru1 d1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd1 d1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 2
xi2ap off2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi2an off2 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2bp vdd tail2 on2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, gate high near vdd - vt
xi2bl on2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi2bn on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc2 node d2 sky130_fd_pr__cap_mim_m3_1 w=16.51 l=16.51 $ 4 units, about 90 fF a unit
xsw2 d2 on2 vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=92.80 as=92.80 pd=677.12 ps=677.12 $ 4 x 80 um, scaled with its capacitor
xru2 d2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd2 d2 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

.ends tail_bank_p
