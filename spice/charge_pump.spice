.subckt charge_pump vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl

* BIAS
xreference reference_mid ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 uA unit, 0.1 V overdrive leaves headroom
xreference_cascode ib_cp pcas reference_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit keeps the unit at the outputs' drain voltage
xnref_source nref ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ one unit into the nfet reference
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 20 uA nfet unit
xrpcas vdd pcas_top vss sky130_fd_pr__res_high_po_0p69 l=21 $ 10 kOhm sets 0.2 V across the pfet sources
xpcas pcas pcas pcas_top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode unit as a diode
xpcas_sink pcas nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ one nfet unit
xncas_source ncas ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ one pfet unit
xncas ncas ncas ncas_bottom vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode unit as a diode
xrncas ncas_bottom vss vss sky130_fd_pr__res_high_po_0p69 l=21 $ 10 kOhm sets 0.2 V across the nfet sinks

* UP SOURCE
xup_source up_source ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ six units, 120 uA
xup_cascode up_steer pcas up_source vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ six cascode units, short to keep the switched node small
xup_out vctrl up_gate_out up_steer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ six replica switches
xup_dummy dummy up_gate_dummy up_steer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ same as the output switch

* DOWN SINK
xdn_sink dn_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ six units, gate set by the replica amplifier
xdn_cascode dn_steer ncas dn_sink vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six cascode units, short to keep the switched node small
xdn_out vctrl dn_gate_out dn_steer vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ six replica switches
xdn_dummy dummy dn_gate_dummy dn_steer vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ same as the output switch

* REPLICA BRANCH
xreplica_source replica_source ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ one sixth of the up source
xreplica_pcascode replica_psteer pcas replica_source vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sixth of the up cascode
xreplica_pswitch replica vss replica_psteer vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closed switch, one sixth
xreplica_nswitch replica vdd replica_nsteer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ closed switch, one sixth
xreplica_ncascode replica_nsteer ncas replica_sink vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one sixth of the down cascode
xreplica_sink replica_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ one sixth of the down sink
xcreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, crossover near 3 MHz with damping above 0.6

* REPLICA AMPLIFIER INPUT FILTER
* The amplifier sees vctrl through 1 MOhm and 0.5 pF. Steps on vctrl during the pump pulses
* otherwise reach the sink gate and make the pump gain depend on the corner.
xrmatch_in1 vctrl vctrl_filter1 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in2 vctrl_filter1 vctrl_filter2 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in3 vctrl_filter2 vctrl_filter3 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in4 vctrl_filter3 vctrl_filter4 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in5 vctrl_filter4 vctrl_filter5 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in6 vctrl_filter5 vctrl_filter6 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in7 vctrl_filter6 vctrl_filter7 vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xrmatch_in8 vctrl_filter7 vctrl_slow vss sky130_fd_pr__res_high_po_0p69 l=264.28 $ one of eight 125 kOhm segments
xcmatch_in vctrl_slow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 0.5 us with the resistor

* REPLICA AMPLIFIER
xmatch_ntail match_ntail nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA for the nfet pair
xmatch_ptail match_ptail ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA for the pfet pair
xmatch_npos match_source_a replica match_ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair works from 0.6 V up
xmatch_nneg match_source_b vctrl_slow match_ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair works from 0.6 V up
xmatch_ppos match_sink_c replica match_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works up to 1.0 V
xmatch_pneg match_sink_d vctrl_slow match_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works up to 1.0 V
xmatch_load_a match_source_a match_source_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode keeps the nfet pair's drain high
xmatch_load_b match_source_b match_source_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode keeps the nfet pair's drain high
xmatch_load_c match_sink_c match_sink_c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode keeps the pfet pair's drain low
xmatch_load_d match_sink_d match_sink_d vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode keeps the pfet pair's drain low
xmatch_fold_d match_source_a match_sink_d vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1, adds the pfet pair's current to the source side
xmatch_fold_b match_sink_c match_source_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, adds the nfet pair's current to the sink side
xmatch_out_p match_out match_source_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 output source
xmatch_out_n match_out match_sink_c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 output sink
xrmatch match_out match_zero vss sky130_fd_pr__res_high_po_0p69 l=36 $ 17.8 kOhm, zero at a quarter of the crossover
xcmatch match_zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF integrator, no offset left at either end of the window

* SINK GATE DRIVE
* A follower into a sink-unit diode drives the sink gates, so their 1 pF sits behind a low impedance
* and not on the integrator. On the integrator it made a second pole and the loop rang at 17 to 26 MHz.
xmatch_follow vdd match_out nbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the integrator below 1.5 V
xmatch_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ sink unit as a diode, 20 uA from the follower

* DUMMY BUFFER
xbuffer_ntail buffer_ntail nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 20 uA for the nfet pair
xbuffer_ptail buffer_ptail ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 20 uA for the pfet pair
xbuffer_npos buffer_source_a vctrl buffer_ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 V up
xbuffer_nneg buffer_source_b dummy buffer_ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 V up
xbuffer_ppos buffer_sink_c vctrl buffer_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 1.0 V
xbuffer_pneg buffer_sink_d dummy buffer_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 1.0 V
xbuffer_load_a buffer_source_a buffer_source_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode keeps the nfet pair's drain high
xbuffer_load_b buffer_source_b buffer_source_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode keeps the nfet pair's drain high
xbuffer_load_c buffer_sink_c buffer_sink_c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode keeps the pfet pair's drain low
xbuffer_load_d buffer_sink_d buffer_sink_d vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode keeps the pfet pair's drain low
xbuffer_fold_d buffer_source_a buffer_sink_d vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, adds the pfet pair's current to the source side
xbuffer_fold_b buffer_sink_c buffer_source_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, adds the nfet pair's current to the sink side
xbuffer_out_p dummy buffer_source_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ 6:1 output source
xbuffer_out_n dummy buffer_sink_c vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 6:1 output sink
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, dominant pole of the buffer, absorbs steering steps

* SWITCH DRIVE
* The gates that open the pfet switches have weak pull-ups, so the switch into vctrl
* closes before the dummy switch opens. The skew is set for zero charge at zero offset.
xenable_bar_p enable_bar cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, static control
xenable_bar_n enable_bar cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xup_gate_out_pa up_gate_out up vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-up, output switch opens late
xup_gate_out_pb up_gate_out cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-up, output switch opens late
xup_gate_out_na up_gate_out up up_gate_out_stack vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ strong stacked pull-down closes the switch fast
xup_gate_out_nb up_gate_out_stack cp_en vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ strong stacked pull-down closes the switch fast
xup_gate_dummy_pa up_gate_dummy_stack enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ weak stacked pull-up, dummy switch opens late
xup_gate_dummy_pb up_gate_dummy upb up_gate_dummy_stack vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ weak stacked pull-up, dummy switch opens late
xup_gate_dummy_na up_gate_dummy upb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong pull-down closes the switch fast
xup_gate_dummy_nb up_gate_dummy enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong pull-down closes the switch fast
xdn_gate_out_pa dn_gate_out_stack enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at 4x the nfet
xdn_gate_out_pb dn_gate_out dnb dn_gate_out_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at 4x the nfet
xdn_gate_out_na dn_gate_out dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-down
xdn_gate_out_nb dn_gate_out enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pull-down
xdn_gate_dummy_pa dn_gate_dummy dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, matches the stacked pull-down
xdn_gate_dummy_pb dn_gate_dummy cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, matches the stacked pull-down
xdn_gate_dummy_na dn_gate_dummy dn dn_gate_dummy_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xdn_gate_dummy_nb dn_gate_dummy_stack cp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um

* HOLD SWITCH
* The pass devices are lvt. At ss and -40 C vmid leaves a standard pair too little gate drive, and 2 and 4 um
* standard devices measured up to 102 kOhm there. Open, both gates sit at least 0.35 V beyond the channel, so
* the lvt devices leak about 1 nA at ff and 105 C.
xhold_bar_p hold_bar vctrl_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, static control
xhold_bar_n hold_bar vctrl_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xhold_n vctrl vctrl_hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ under 0.3 kOhm with the pfet at every corner
xhold_p vctrl hold_bar vmid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ twice the nfet, at the shortest lvt pfet length

* WIRE LOADS
cwup_steer up_steer vss 2f $ estimated wire load
cwdn_steer dn_steer vss 2f $ estimated wire load
cwdummy dummy vss 2f $ estimated wire load
cwreplica replica vss 2f $ estimated wire load
cwup_gate_out up_gate_out vss 2f $ estimated wire load
cwup_gate_dummy up_gate_dummy vss 2f $ estimated wire load
cwdn_gate_out dn_gate_out vss 2f $ estimated wire load
cwdn_gate_dummy dn_gate_dummy vss 2f $ estimated wire load
cwvctrl vctrl vss 5f $ estimated wire load to the filter
.ends charge_pump
