.subckt cml2cmos vdd vss pd inp inn out

* POWER-DOWN
xpdinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum inverter
xpdinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum inverter

* PREAMPLIFIER
* The pair compares inp with inn, so the edge is taken at the differential crossing rather than at one side's mean.
* Its drains swing about 0.8 V, enough to switch the self-biased stage hard.
xa1p o1n inp s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ offset against the CML edge rate, input load about 40 fF
xa1n o1p inn s1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ offset against the CML edge rate, input load about 40 fF
xr1p vdd o1p vss sky130_fd_pr__res_high_po w=2.85 l=8.7 $ about 1.2 kohm, wide so the two rise times match
xr1n vdd o1n vss sky130_fd_pr__res_high_po w=2.85 l=8.7 $ about 1.2 kohm, wide so the two rise times match
xs1 s1 pdb t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail switch, small beside the resistor
* The tail current sets the preamplifier's delay, so its resistor is wide to keep the head mismatch small.
xrt1 t1 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.65 $ about 0.5 kohm, 0.74 mA at ss and 1.34 mA at ff

* INPUT COUPLING
* Each side is AC coupled into an inverter biased at its own trip point, so the static inverter offset drops out.
xcp gp o1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, top plate on the gate
xcn gn o1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, top plate on the gate
xrp gp fbp vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 7 kohm, bias settles within about 1.5 ns
xrn gn fbn vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 7 kohm, bias settles within about 1.5 ns

* BIAS SWITCHES AND CLAMPS
* pd stops the tail, opens both feedback paths and pins gp and gn low. Every stage then sits at a rail with no
* path between them, and out is held low. Each gate node carries one clamp of each type, one of them always off, so
* that both sides see the same load.
* Both gates go low because an off pfet leaks far more than an off nfet when fast and hot. The wide pfet of the
* dummy side is then on, which cut 1.5 uA a converter at ff and 105 C.
* The feedback switches are transmission gates because ap and an swing to vdd. They are wide because their
* resistance in series with 7 kohm moves the bias point, and their mismatch gave 0.5 ps of delay spread at 1 um.
xsfp_n fbp pdb ap vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well under 7 kohm
xsfp_p fbp pd ap vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the top of the swing
xsfn_n fbn pdb an vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well under 7 kohm
xsfn_p fbn pd an vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the top of the swing
xclp_n gp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls gp low in power-down
xclp_p gp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, matches xcln_p
xcln_p gn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, matches xclp_p
xcln_n gn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls gn low in power-down

* SELF-BIASED STAGE
* The rising edge of out is the nfet's pull-down at low overdrive, so the nfet carries most of the spread and is
* the longer, larger device.
xn1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ area against delay mismatch
xp1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ trip point and duty near 50%
xn1n an gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same as xn1p, equal load on o1n
xp1n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same as xp1p, equal load on o1n

* OUTPUT DRIVER
xn3 out ap vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gated buffer NAND, TSPC input and wire, no larger so that ap stays fast
xp3 out ap vdd vdd sky130_fd_pr__pfet_01v8 w=16.4 l=0.15 nf=2 ad=2.378 as=4.756 pd=16.98 ps=33.96 $ 2.7x the nfet, duty near 50% at ss
* The dummy only loads an. Its drains sit on the rail that holds each device off, so it neither switches nor
* leaks, which saves its switching power and its pd leakage at no cost to matching.
xn3d vss an vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, gate load on an as xn3
xp3d vdd an vdd vdd sky130_fd_pr__pfet_01v8 w=16.4 l=0.15 nf=2 ad=2.378 as=4.756 pd=16.98 ps=33.96 $ dummy, gate load on an as xp3

* ESTIMATED WIRE LOADS
cwo1p o1p vss 2f $ estimated wire load
cwo1n o1n vss 2f $ estimated wire load
cwgp gp vss 1f $ estimated wire load
cwgn gn vss 1f $ estimated wire load
cwap ap vss 2f $ estimated wire load
cwan an vss 2f $ estimated wire load
cwout out vss 4f $ estimated wire load, to divider and gated buffer

.ends cml2cmos
