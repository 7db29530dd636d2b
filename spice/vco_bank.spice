.subckt vco_bank outp outn band0 band1 band2 band3 band4 vdd vss

* BIT 0
xi0ap off0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources the divider current with a 1% drop
xi0an off0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi0bs nd0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the follower only while the bit is on, since a native with its gate at 0 leaks 8 to 36 uA; 1 um drops millivolts at 4 uA
xi0bp nd0 band0 on0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, threshold about 0.1 V: an on gate near 1.5 V at ss, 1.71 V, -40 C; l the kit's least, 1 um lifts bit 4's gate in about 8 ns
xi0bl on0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi0bn on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xcp0 outp dp0 sky130_fd_pr__cap_mim_m3_1 w=5.236 l=5.236 $ unit, area trimmed for equal steps
xcn0 outn dn0 sky130_fd_pr__cap_mim_m3_1 w=5.236 l=5.236 $ unit, area trimmed for equal steps
xsw0 dp0 on0 dn0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 1 x 20 um, branch Q about 45
xrup0 dp0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, off bias at vdd/2 settling in about 7 ns
xrdp0 dp0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, off bias at vdd/2 settling in about 7 ns
xrun0 dn0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, off bias at vdd/2 settling in about 7 ns
xrdn0 dn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, off bias at vdd/2 settling in about 7 ns

* BIT 1
xi1ap off1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources the divider current with a 1% drop
xi1an off1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi1bs nd1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the follower only while the bit is on, since a native with its gate at 0 leaks 8 to 36 uA; 1 um drops millivolts at 4 uA
xi1bp nd1 band1 on1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, threshold about 0.1 V: an on gate near 1.5 V at ss, 1.71 V, -40 C; l the kit's least, 1 um lifts bit 4's gate in about 8 ns
xi1bl on1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi1bn on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xcp1 outp dp1 sky130_fd_pr__cap_mim_m3_1 w=10.422 l=5.136 $ 2 units, area trimmed for equal steps
xcn1 outn dn1 sky130_fd_pr__cap_mim_m3_1 w=10.422 l=5.136 $ 2 units, area trimmed for equal steps
xsw1 dp1 on1 dn1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 2 x 20 um, branch Q about 45
xrup1 dp1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, off bias at vdd/2 settling in about 7 ns
xrdp1 dp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, off bias at vdd/2 settling in about 7 ns
xrun1 dn1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, off bias at vdd/2 settling in about 7 ns
xrdn1 dn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, off bias at vdd/2 settling in about 7 ns

* BIT 2
xi2ap off2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the divider current with a 1% drop
xi2an off2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi2bs nd2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the follower only while the bit is on, since a native with its gate at 0 leaks 8 to 36 uA; 1 um drops millivolts at 4 uA
xi2bp nd2 band2 on2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, threshold about 0.1 V: an on gate near 1.5 V at ss, 1.71 V, -40 C; l the kit's least, 1 um lifts bit 4's gate in about 8 ns
xi2bl on2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi2bn on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xcp2 outp dp2 sky130_fd_pr__cap_mim_m3_1 w=10.322 l=10.322 $ 4 units, area trimmed for equal steps
xcn2 outn dn2 sky130_fd_pr__cap_mim_m3_1 w=10.322 l=10.322 $ 4 units, area trimmed for equal steps
xsw2 dp2 on2 dn2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 4 x 20 um, branch Q about 45
xrup2 dp2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, off bias at vdd/2 settling in about 7 ns
xrdp2 dp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, off bias at vdd/2 settling in about 7 ns
xrun2 dn2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, off bias at vdd/2 settling in about 7 ns
xrdn2 dn2 vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, off bias at vdd/2 settling in about 7 ns

* BIT 3
xi3ap off3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources the divider current with a 1% drop
xi3an off3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi3bs nd3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the follower only while the bit is on, since a native with its gate at 0 leaks 8 to 36 uA; 1 um drops millivolts at 4 uA
xi3bp nd3 band3 on3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, threshold about 0.1 V: an on gate near 1.5 V at ss, 1.71 V, -40 C; l the kit's least, 1 um lifts bit 4's gate in about 8 ns
xi3bl on3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi3bn on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xcp3 outp dp3 sky130_fd_pr__cap_mim_m3_1 w=20.686 l=10.268 $ 8 units, area trimmed for equal steps
xcn3 outn dn3 sky130_fd_pr__cap_mim_m3_1 w=20.686 l=10.268 $ 8 units, area trimmed for equal steps
xsw3 dp3 on3 dn3 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56 $ 8 x 20 um, branch Q about 45
xrup3 dp3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, off bias at vdd/2 settling in about 7 ns
xrdp3 dp3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, off bias at vdd/2 settling in about 7 ns
xrun3 dn3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, off bias at vdd/2 settling in about 7 ns
xrdn3 dn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, off bias at vdd/2 settling in about 7 ns

* BIT 4
xi4ap off4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources the divider current with a 1% drop
xi4an off4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xi4bs nd4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the follower only while the bit is on, since a native with its gate at 0 leaks 8 to 36 uA; 1 um drops millivolts at 4 uA
xi4bp nd4 band4 on4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, threshold about 0.1 V: an on gate near 1.5 V at ss, 1.71 V, -40 C; l the kit's least, 1 um lifts bit 4's gate in about 8 ns
xi4bl on4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 uA, holds the follower's level
xi4bn on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control buffer
xcp4 outp dp4 sky130_fd_pr__cap_mim_m3_1 w=20.626 l=20.626 $ 16 units, area trimmed for equal steps
xcn4 outn dn4 sky130_fd_pr__cap_mim_m3_1 w=20.626 l=20.626 $ 16 units, area trimmed for equal steps
xsw4 dp4 on4 dn4 vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12 $ 16 x 20 um, branch Q about 45
xrup4 dp4 off4 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, off bias at vdd/2 settling in about 7 ns
xrdp4 dp4 vss vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, off bias at vdd/2 settling in about 7 ns
xrun4 dn4 off4 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, off bias at vdd/2 settling in about 7 ns
xrdn4 dn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, off bias at vdd/2 settling in about 7 ns

* FIXED CAPACITANCE
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ puts band 0 at 3.6 GHz with the four varactor slices
.ends vco_bank
