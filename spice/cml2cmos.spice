.subckt cml2cmos vdd vss pd inp inn out

* POWER-DOWN
xpdinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum inverter
xpdinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum inverter

* INPUT COUPLING
* Each side is AC coupled into an inverter biased at its own trip point, so the CML common mode and the static inverter offset drop out.
xcp gp inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, top plate on the gate
xcn gn inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, top plate on the gate
xrp gp fbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, bias settles within about 1 ns
xrn gn fbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, bias settles within about 1 ns

* BIAS SWITCHES AND CLAMPS
* pd opens both feedback paths and pins gp low and gn high. Every stage then sits at a rail with no path between
* them, the keepers agree with the second stage, and out is held low. Each gate node carries one clamp of each
* type, one of them always off, so that both sides see the same load.
* The feedback switches are transmission gates because ap and an swing to vdd. An nfet alone clips them near
* 1.2 V, which moves the self-bias point and gave 59.7% duty.
xsfp_n fbp pdb ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm beside 21 kohm
xsfp_p fbp pd ap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the top of the swing
xsfn_n fbn pdb an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm beside 21 kohm
xsfn_p fbn pd an vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the top of the swing
xclp_n gp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls gp low in power-down
xclp_p gp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, matches xcln_p
xcln_p gn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls gn high in power-down
xcln_n gn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, matches xclp_n

* SELF-BIASED STAGE
xn1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ area against delay mismatch, 70 uA bias
xp1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=1.6 as=1.6 pd=12.16 ps=12.16 $ 2.5x nfet, trip point near vdd/2
xn1n an gn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ area against delay mismatch, 70 uA bias
xp1n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=1.6 as=1.6 pd=12.16 ps=12.16 $ 2.5x nfet, trip point near vdd/2

* SECOND STAGE
xn2p bp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, threshold sees a slow edge
xp2p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ sized for 50% duty after the long nfet
xn2n bn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, threshold sees a slow edge
xp2n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ sized for 50% duty after the long nfet

* CROSS-COUPLED KEEPERS
xnkp bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, ties the two sides in antiphase
xpkp bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68 $ weak, ties the two sides in antiphase
xnkn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, ties the two sides in antiphase
xpkn bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.30 as=0.30 pd=2.68 ps=2.68 $ weak, ties the two sides in antiphase

* OUTPUT DRIVER
xn3 out bn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ TSPC input, gated buffer clock and wire
xp3 out bn vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ 2.5x nfet for equal edges
xn3d outd bp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ dummy, equal load on bp
xp3d outd bp vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ dummy, equal load on bp

* ESTIMATED WIRE LOADS
cwgp gp vss 1f $ estimated wire load
cwgn gn vss 1f $ estimated wire load
cwbp bp vss 2f $ estimated wire load
cwbn bn vss 2f $ estimated wire load
cwout out vss 4f $ estimated wire load, to divider and gated buffer

.ends cml2cmos
