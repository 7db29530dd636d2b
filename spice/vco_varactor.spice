.subckt vco_varactor outp outn vctrl vdd vss

* STAGGERED BIAS
* The taps carry no capacitors, so the gates' charge after a change of swing settles through the feed and the ladder in about 9 ns.
xrl0 vdd vb3 vss sky130_fd_pr__res_high_po w=5.64 l=43 $ top tap 0.77 vdd, for the top slice's gate-to-substrate stress at 1.89 V and -40 C
xrl1 vb3 vb2 vss sky130_fd_pr__res_high_po w=5.64 l=13 $ tap 0.70 vdd, for the gate-to-substrate stress at 1.89 V and -40 C
xrl2 vb2 vb1 vss sky130_fd_pr__res_high_po w=5.64 l=20 $ tap step 0.19 V at tt
xrl3 vb1 vb0 vss sky130_fd_pr__res_high_po w=5.64 l=40 $ tap step 0.39 V at tt
xrl4 vb0 vss vss sky130_fd_pr__res_high_po w=5.64 l=70 $ bottom tap 0.67 V at tt

* SLICE 0
xccp0 outp gp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ passes 55 to 75% of the swing
xvp0 gp0 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=48 $ short fingers, Q above 10
xrbp0 gp0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder
xccn0 outn gn0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ passes 55 to 75% of the swing
xvn0 gn0 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=48 $ short fingers, Q above 10
xrbn0 gn0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder

* SLICE 1
xccp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ passes most of the swing, so its slope spreads over the whole window
xvp1 gp1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=13 $ short fingers, Q above 10
xrbp1 gp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ passes most of the swing, so its slope spreads over the whole window
xvn1 gn1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=13 $ short fingers, Q above 10
xrbn1 gn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder

* SLICE 2
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ scaled with the varactor, so its gate swings no more than before
xvp2 gp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=24 $ short fingers, Q above 10; small, so KVCO does not peak at vmid
xrbp2 gp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder
xccn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ scaled with the varactor, so its gate swings no more than before
xvn2 gn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=24 $ short fingers, Q above 10; small, so KVCO does not peak at vmid
xrbn2 gn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder

* SLICE 3
* A small coupling capacitor against a large varactor passes about half the swing, so the gate stays under
* 1.95 V on the high tap while the slice lifts KVCO at the top of the window.
xccp3 outp gp3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about half the swing
xvp3 gp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=60 $ short fingers, Q above 10
xrbp3 gp3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder
xccn3 outn gn3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about half the swing
xvn3 gn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=60 $ short fingers, Q above 10
xrbn3 gn3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm feed, about 9 ns with the ladder

.ends vco_varactor
