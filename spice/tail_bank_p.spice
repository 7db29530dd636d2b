.subckt tail_bank_p node tail0 tail1 tail2 vdd vss

* FIXED CAPACITANCE
xcfix node vss sky130_fd_pr__cap_mim_m3_1 w=13.78 l=13.78 $ centres L2p on code 3.5, Ctop in series

* BIT 0
xi0ap off0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi0an off0 tail0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi0bp on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi0bn on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc0 node d0 sky130_fd_pr__cap_mim_m3_1 w=5.54 l=5.54 $ unit
xsw0 d0 on0 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=7 ad=10.44 as=10.44 pd=76.06 ps=76.06 $ 1 x 36 um, branch Q about 19 at 6.4 GHz
xru0 d0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd0 d0 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 1
xi1ap off1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1an off1 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi1bp on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi1bn on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc1 node d1 sky130_fd_pr__cap_mim_m3_1 w=11.23 l=5.54 $ 2 units
xsw1 d1 on1 vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=14 ad=20.88 as=20.88 pd=152.12 ps=152.12 $ 2 x 36 um, branch Q about 19 at 6.4 GHz
xru1 d1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd1 d1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

* BIT 2
xi2ap off2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi2an off2 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2bp on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control buffer
xi2bn on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xc2 node d2 sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23 $ 4 units
xsw2 d2 on2 vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=29 ad=41.76 as=41.76 pd=304.82 ps=304.82 $ 4 x 36 um, branch Q about 19 at 6.4 GHz
xru2 d2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2
xrd2 d2 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, off bias at vdd/2

.ends tail_bank_p
