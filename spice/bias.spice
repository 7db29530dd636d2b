.subckt bias vdd vss pd ib_vco ib_cp ib_cml ib_cmp vmid

* POWER-DOWN
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter

* BETA MULTIPLIER
xbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit device, 7 um fingers keep ratios exact
xbn2 vbp vbn vdegen vss sky130_fd_pr__nfet_01v8 w=28 l=3 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ K = 4
xbrdegen vdegen vss vss sky130_fd_pr__res_high_po w=1 l=40 $ 13.4 kOhm, sets 5 uA
xbp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt for headroom at 1.71 V
xbp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt for headroom at 1.71 V
cwvbn vbn vss 2f $ estimated wire load
cwvbp vbp vss 5f $ estimated wire load

* START-UP
xsup startup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, under 1 uA
xsdn startup vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once vbn is up
xskick vbp startup vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pushes current into the nfet diode
xspd startup pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick off in power-down
xbpdn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ zero state in power-down
xbpdp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ zero state in power-down

* VDD/4 DIVIDER
xrsw reftop pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ hvt for its leakage at ff and 105 C, 1.5 mV drop at 4.5 uA
xr1 reftop vr1 vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xr2 vr1 vr2 vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xr3 vr2 vref vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xr4 vref vss vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, pole near 400 kHz
cwvref vref vss 5f $ estimated wire load

* REFERENCE AMPLIFIER
xatail vtail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA, twice the beta branch
xafb vdiode vfb vtail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt pair takes a 0.43 V input
xaref vfirst vref vtail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt pair takes a 0.43 V input
xaload vdiode vdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror load
xaout vfirst vdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror load
xa2n vgate vfirst vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ twice the load density, no systematic offset
xa2p vgate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA
xacc vmiller vgate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 87 deg margin at 5.7 MHz
xarz vfirst vmiller vss sky130_fd_pr__res_high_po w=1 l=30 $ 10 kOhm, near 1/gm of the second stage
xapd vgate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower off in power-down
cwvgate vgate vss 5f $ estimated wire load

* V-TO-I
xfol pmirror vgate vfb vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ lvt keeps vgate low for the second stage
xrref1 vfb rref_mid vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ one 11 kOhm segment of the loop filter's resistor
xrref2 rref_mid vss vss sky130_fd_pr__res_high_po_0p69 l=22.24 $ two segments make 22 kOhm, 20.5 uA at tt
cwvfb vfb vss 5f $ estimated wire load

* PFET MIRROR
xpm0 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=6 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ 10 uA a finger, long for output resistance
xpmcml ib_cml pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=6 nf=10 ad=40.6 as=40.6 pd=285.8 ps=285.8 $ 100 uA
xpmcmp ib_cmp pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=6 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 10 uA
xpmn nmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=6 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ 20 uA into the nfet diode
xpmpd pmirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sources off in power-down
cwpmirror pmirror vss 10f $ estimated wire load

* NFET MIRROR
xnm0 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=28 l=6 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ 10 uA a finger, long for output resistance
xnmvco ib_vco nmirror vss vss sky130_fd_pr__nfet_01v8 w=140 l=6 nf=10 ad=40.6 as=40.6 pd=285.8 ps=285.8 $ 100 uA
xnmcp ib_cp nmirror vss vss sky130_fd_pr__nfet_01v8 w=28 l=6 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ 20 uA
xnmpd nmirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks off in power-down
cwnmirror nmirror vss 10f $ estimated wire load

* VMID DIVIDER
xmsw midtop pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ hvt for its leakage at ff and 105 C, 3 mV drop at 9 uA
xrm1 midtop vmid_ref vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xrm2 vmid_ref vss vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kOhm segment
xcmid vmid_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 0.1 us with the divider
cwvmid_ref vmid_ref vss 5f $ estimated wire load

* VMID BUFFER
* A follower, so the loop filter settles through its own resistor and the follower's output resistance while
* vctrl is held. That resistance is about 4 kOhm at ss. With a 20 uA tail and a narrow pair it was about
* 10 kOhm, and the filter's current dragged vmid by 70 mV. The follower runs from the nfet mirror and turns
* off with it in power-down.
xvbtail vbtail nmirror vss vss sky130_fd_pr__nfet_01v8 w=56 l=6 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32 $ 40 uA, sets the follower's output resistance
xvbin vbdiode vmid_ref vbtail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=1.5 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ lvt and wide, near weak inversion for gm
xvbfb vmid vmid vbtail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=1.5 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ matches xvbin
xvbdiode vbdiode vbdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=3 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ mirror load, 7 um fingers
xvbout vmid vbdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=3 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ mirror load, sources up to 40 uA
xcvmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, dominant pole of the follower
cwvbdiode vbdiode vss 5f $ estimated wire load

* OUTPUT ROUTES
cwibvco ib_vco vss 20f $ estimated wire load
cwibcp ib_cp vss 20f $ estimated wire load
cwibcml ib_cml vss 20f $ estimated wire load
cwibcmp ib_cmp vss 20f $ estimated wire load
cwvmid vmid vss 20f $ estimated wire load

.ends bias
