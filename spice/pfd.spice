.subckt pfd vdd vss pd cp_en ref fb up upb dn dnb near

* POWER-DOWN
xpd_inv_p pd_bar pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, static in use
xpd_inv_n pd_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* INPUT BUFFERS
* The first stage trips at 0.38 vdd, so a slow edge reaches its threshold early by about as much as
* the stage lags it. This keeps the path delay the same for the 50 ps reference and the slower fb_clk edge.
* The first stage is a NOR with pd. Its series pull-up is as strong as one 0.42 um pfet, which sets that
* trip point, and the narrow pfet is the one on the input to keep its load small. pd holds both clocks high.
xref_in_pa ref_in_stack pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ with the 0.56 um pfet as strong as one 0.42 um pfet
xref_in_pb ref_bar ref ref_in_stack vdd sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ small input load, only resets the stage
xref_in_n ref_bar ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the pull-up, trips at 0.38 vdd
xref_in_pd ref_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the stage in power-down
xref_buf_p ref_clock ref_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the nfet, trip point at 0.51 vdd
xref_buf_n ref_clock ref_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the falling edge has 5 ns
xfb_in_pa fb_in_stack pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ with the 0.56 um pfet as strong as one 0.42 um pfet
xfb_in_pb fb_bar fb fb_in_stack vdd sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ small input load, only resets the stage
xfb_in_n fb_bar fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the pull-up, trips at 0.38 vdd
xfb_in_pd fb_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the stage in power-down
xfb_buf_p fb_clock fb_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the nfet, trip point at 0.51 vdd
xfb_buf_n fb_clock fb_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the falling edge has 5 ns

* UP FLIP-FLOP
xup_keep_pa up_keep up_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds set_bar high through a reset
xup_keep_pb up_keep up_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds set_bar high through a reset
xup_keep_na up_keep up_ready up_keep_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xup_keep_nb up_keep_stack up_set_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xup_set_pa up_set_bar up_keep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xup_set_pb up_set_bar ref_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xup_set_pc up_set_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xup_set_na up_set_bar up_keep up_set_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_set_nb up_set_bar_stack1 ref_clock up_set_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_set_nc up_set_bar_stack2 reset_bar vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_clear_pa up_clear_bar up_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xup_clear_pb up_clear_bar ref_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xup_clear_pc up_clear_bar up_ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xup_clear_na up_clear_bar up_set_bar up_clear_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_clear_nb up_clear_bar_stack1 ref_clock up_clear_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_clear_nc up_clear_bar_stack2 up_ready vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xup_ready_pa up_ready up_clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds the latch cleared
xup_ready_pb up_ready reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds the latch cleared
xup_ready_na up_ready up_clear_bar up_ready_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xup_ready_nb up_ready_stack reset_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xup_state_pa up_state up_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for a fast set edge
xup_state_pb up_state up_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for a fast set edge
xup_state_na up_state up_set_bar up_state_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xup_state_nb up_state_stack up_state_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xup_state_bar_pa up_state_bar up_state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xup_state_bar_pb up_state_bar up_clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xup_state_bar_pc up_state_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xup_state_bar_na up_state_bar up_state up_state_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xup_state_bar_nb up_state_bar_stack1 up_clear_bar up_state_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xup_state_bar_nc up_state_bar_stack2 reset_bar vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xup_pulse_p up_pulse up_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um, drives the output split and the sampler
xup_pulse_n up_pulse up_state_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, balanced edges
* The done gate is a NAND with armed, so the release flop holds the reset on and up and dn low.
xup_done_pa up_done up_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own 2 um copy for the reset so its kick stays off the outputs
xup_done_pb up_done armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds done high until the release
xup_done_na up_done up_state_bar up_done_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um over 3 um pulls down like one 1 um nfet with less load on state_bar
xup_done_nb up_done_stack armed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static gate, twice the switching nfet

* DOWN FLIP-FLOP
xdn_keep_pa dn_keep dn_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds set_bar high through a reset
xdn_keep_pb dn_keep dn_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds set_bar high through a reset
xdn_keep_na dn_keep dn_ready dn_keep_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xdn_keep_nb dn_keep_stack dn_set_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xdn_set_pa dn_set_bar dn_keep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xdn_set_pb dn_set_bar fb_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xdn_set_pc dn_set_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, sets the pulse start
xdn_set_na dn_set_bar dn_keep dn_set_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_set_nb dn_set_bar_stack1 fb_clock dn_set_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_set_nc dn_set_bar_stack2 reset_bar vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_clear_pa dn_clear_bar dn_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xdn_clear_pb dn_clear_bar fb_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xdn_clear_pc dn_clear_bar dn_ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the set gate
xdn_clear_na dn_clear_bar dn_set_bar dn_clear_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_clear_nb dn_clear_bar_stack1 fb_clock dn_clear_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_clear_nc dn_clear_bar_stack2 dn_ready vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stack of three at 2.25 um
xdn_ready_pa dn_ready dn_clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds the latch cleared
xdn_ready_pb dn_ready reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, holds the latch cleared
xdn_ready_na dn_ready dn_clear_bar dn_ready_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xdn_ready_nb dn_ready_stack reset_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xdn_state_pa dn_state dn_set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for a fast set edge
xdn_state_pb dn_state dn_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for a fast set edge
xdn_state_na dn_state dn_set_bar dn_state_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xdn_state_nb dn_state_stack dn_state_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xdn_state_bar_pa dn_state_bar dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xdn_state_bar_pb dn_state_bar dn_clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xdn_state_bar_pc dn_state_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um pull-up ends the pulse quickly
xdn_state_bar_na dn_state_bar dn_state dn_state_bar_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xdn_state_bar_nb dn_state_bar_stack1 dn_clear_bar dn_state_bar_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xdn_state_bar_nc dn_state_bar_stack2 reset_bar vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three at 3 um
xdn_pulse_p dn_pulse dn_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um, drives the output split and the sampler
xdn_pulse_n dn_pulse dn_state_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, balanced edges
xdn_done_pa dn_done dn_state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own 2 um copy for the reset so its kick stays off the outputs
xdn_done_pb dn_done armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds done high until the release
xdn_done_na dn_done dn_state_bar dn_done_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um over 3 um pulls down like one 1 um nfet with less load on state_bar
xdn_done_nb dn_done_stack armed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static gate, twice the switching nfet

* RESET
* Two NAND halves with swapped stacks keep the reset delay the same whichever side is late.
xreset_a_pa reset_bar up_done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per half, drives six gate inputs
xreset_a_pb reset_bar dn_done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per half, drives six gate inputs
xreset_a_na reset_bar up_done reset_stack_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xreset_a_nb reset_stack_a dn_done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xreset_b_pa reset_bar dn_done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per half, drives six gate inputs
xreset_b_pb reset_bar up_done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per half, drives six gate inputs
xreset_b_na reset_bar dn_done reset_stack_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um
xreset_b_nb reset_stack_b up_done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at 2 um

* UP OUTPUT DRIVERS
xup_split_p up_true_bar up_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um matches the pass gate delay
xup_split_n up_true_bar up_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the pfet, balanced edges
xup_pass_n up_pulse vdd up_comp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate stands in for one inverter delay
xup_pass_p up_pulse vss up_comp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xup_out_p up up_true_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the pump's gate logic and wire
xup_out_n up up_true_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, balanced edges
xup_out_bar_p upb up_comp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true driver
xup_out_bar_n upb up_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, balanced edges
xup_keep_a_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper pulls the two crossings together
xup_keep_a_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xup_keep_b_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper pulls the two crossings together
xup_keep_b_n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* DOWN OUTPUT DRIVERS
xdn_split_p dn_true_bar dn_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um matches the pass gate delay
xdn_split_n dn_true_bar dn_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the pfet, balanced edges
xdn_pass_n dn_pulse vdd dn_comp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate stands in for one inverter delay
xdn_pass_p dn_pulse vss dn_comp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xdn_out_p dn dn_true_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the pump's gate logic and wire
xdn_out_n dn dn_true_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, balanced edges
xdn_out_bar_p dnb dn_comp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true driver
xdn_out_bar_n dnb dn_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, balanced edges
xdn_keep_a_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper pulls the two crossings together
xdn_keep_a_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xdn_keep_b_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper pulls the two crossings together
xdn_keep_b_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* LOCK WINDOW DELAY LINES
* Each line copies the set and reset paths, then adds about 100 ps, so the sample
* edge follows the reset delay across corners.
xref_copy_set_pa ref_delay1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xref_copy_set_pb ref_delay1 ref_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xref_copy_set_pc ref_delay1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xref_copy_set_na ref_delay1 vdd ref_delay1_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xref_copy_set_nb ref_delay1_stack1 ref_clock ref_delay1_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xref_copy_set_nc ref_delay1_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xref_copy_state_pa ref_delay2 ref_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xref_copy_state_pb ref_delay2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xref_copy_state_na ref_delay2 ref_delay1 ref_delay2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xref_copy_state_nb ref_delay2_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xref_copy_fall_pa ref_delay3 ref_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_fall_pb ref_delay3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_fall_pc ref_delay3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_fall_na ref_delay3 ref_delay2 ref_delay3_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_fall_nb ref_delay3_stack1 vdd ref_delay3_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_fall_nc ref_delay3_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_done_pa ref_delay4 ref_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the done gate
xref_copy_done_pb ref_delay4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the done gate
xref_copy_done_na ref_delay4 ref_delay3 ref_delay4_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the done gate
xref_copy_done_nb ref_delay4_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the done gate
xref_copy_reset_pa ref_delay5 ref_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xref_copy_reset_pb ref_delay5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xref_copy_reset_na ref_delay5 ref_delay4 ref_delay5_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xref_copy_reset_nb ref_delay5_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xref_copy_rise_pa ref_delay6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_rise_pb ref_delay6 ref_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_rise_pc ref_delay6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xref_copy_rise_na ref_delay6 vdd ref_delay6_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_rise_nb ref_delay6_stack1 ref_delay5 ref_delay6_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_rise_nc ref_delay6_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xref_copy_pulse_p ref_delay7 ref_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pulse inverter
xref_copy_pulse_n ref_delay7 ref_delay6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, balanced edges
xref_margin1_p ref_delay8 ref_delay7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xref_margin1_n ref_delay8 ref_delay7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xref_margin2_p ref_delay9 ref_delay8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xref_margin2_n ref_delay9 ref_delay8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xref_margin3_p ref_delay10 ref_delay9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xref_margin3_n ref_delay10 ref_delay9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xref_margin4_p ref_delay11 ref_delay10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xref_margin4_n ref_delay11 ref_delay10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xref_sample_p ref_sample ref_delay11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, clocks one flip-flop
xref_sample_n ref_sample ref_delay11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xref_sample_bar_p ref_sample_bar ref_sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, clocks one flip-flop
xref_sample_bar_n ref_sample_bar ref_sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges

xfb_copy_set_pa fb_delay1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xfb_copy_set_pb fb_delay1 fb_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xfb_copy_set_pc fb_delay1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the set gate
xfb_copy_set_na fb_delay1 vdd fb_delay1_stack1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xfb_copy_set_nb fb_delay1_stack1 fb_clock fb_delay1_stack2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xfb_copy_set_nc fb_delay1_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ copy of the set gate
xfb_copy_state_pa fb_delay2 fb_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xfb_copy_state_pb fb_delay2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xfb_copy_state_na fb_delay2 fb_delay1 fb_delay2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xfb_copy_state_nb fb_delay2_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state gate
xfb_copy_fall_pa fb_delay3 fb_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_fall_pb fb_delay3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_fall_pc fb_delay3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_fall_na fb_delay3 fb_delay2 fb_delay3_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_fall_nb fb_delay3_stack1 vdd fb_delay3_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_fall_nc fb_delay3_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_done_pa fb_delay4 fb_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the done gate
xfb_copy_done_pb fb_delay4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the done gate
xfb_copy_done_na fb_delay4 fb_delay3 fb_delay4_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the done gate
xfb_copy_done_nb fb_delay4_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the done gate
xfb_copy_reset_pa fb_delay5 fb_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xfb_copy_reset_pb fb_delay5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xfb_copy_reset_na fb_delay5 fb_delay4 fb_delay5_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xfb_copy_reset_nb fb_delay5_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of both reset halves
xfb_copy_rise_pa fb_delay6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_rise_pb fb_delay6 fb_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_rise_pc fb_delay6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the state_bar gate
xfb_copy_rise_na fb_delay6 vdd fb_delay6_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_rise_nb fb_delay6_stack1 fb_delay5 fb_delay6_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_rise_nc fb_delay6_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the state_bar gate
xfb_copy_pulse_p fb_delay7 fb_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pulse inverter
xfb_copy_pulse_n fb_delay7 fb_delay6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, balanced edges
xfb_margin1_p fb_delay8 fb_delay7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xfb_margin1_n fb_delay8 fb_delay7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xfb_margin2_p fb_delay9 fb_delay8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xfb_margin2_n fb_delay9 fb_delay8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xfb_margin3_p fb_delay10 fb_delay9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xfb_margin3_n fb_delay10 fb_delay9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xfb_margin4_p fb_delay11 fb_delay10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 unit stage, four make the 100 ps margin
xfb_margin4_n fb_delay11 fb_delay10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xfb_sample_p fb_sample fb_delay11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, clocks one flip-flop
xfb_sample_n fb_sample fb_delay11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xfb_sample_bar_p fb_sample_bar fb_sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, clocks one flip-flop
xfb_sample_bar_n fb_sample_bar fb_sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges

* UP SAMPLE FLIP-FLOP
xup_master_in_n up_pulse ref_sample_bar up_master vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, open while the clock is low
xup_master_in_p up_pulse ref_sample up_master vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xup_master_inv_p up_master_bar up_master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xup_master_inv_n up_master_bar up_master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xup_master_fb_p up_master_hold up_master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
xup_master_fb_n up_master_hold up_master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xup_master_hold_n up_master_hold ref_sample up_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while the clock is high
xup_master_hold_p up_master_hold ref_sample_bar up_master vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xup_slave_in_n up_master_bar ref_sample up_slave vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, open while the clock is high
xup_slave_in_p up_master_bar ref_sample_bar up_slave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xup_slave_inv_p up_late up_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xup_slave_inv_n up_late up_slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xup_slave_fb_p up_slave_hold up_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
xup_slave_fb_n up_slave_hold up_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xup_slave_hold_n up_slave_hold ref_sample_bar up_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while the clock is low
xup_slave_hold_p up_slave_hold ref_sample up_slave vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* DOWN SAMPLE FLIP-FLOP
xdn_master_in_n dn_pulse fb_sample_bar dn_master vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, open while the clock is low
xdn_master_in_p dn_pulse fb_sample dn_master vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xdn_master_inv_p dn_master_bar dn_master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xdn_master_inv_n dn_master_bar dn_master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xdn_master_fb_p dn_master_hold dn_master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
xdn_master_fb_n dn_master_hold dn_master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xdn_master_hold_n dn_master_hold fb_sample dn_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while the clock is high
xdn_master_hold_p dn_master_hold fb_sample_bar dn_master vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xdn_slave_in_n dn_master_bar fb_sample dn_slave vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, open while the clock is high
xdn_slave_in_p dn_master_bar fb_sample_bar dn_slave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xdn_slave_inv_p dn_late dn_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xdn_slave_inv_n dn_late dn_slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xdn_slave_fb_p dn_slave_hold dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
xdn_slave_fb_n dn_slave_hold dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xdn_slave_hold_n dn_slave_hold fb_sample_bar dn_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while the clock is low
xdn_slave_hold_p dn_slave_hold fb_sample dn_slave vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* RELEASE
* The PFD stays in reset while pd is high or cp_en is low, and is released by the first falling edge of
* ref_sample after cp_en rises, about half a period from every rising edge, so that a feedback edge left
* over from a hold or a loss finds both flip-flops cleared. D is tied high, so the flop only sets.
xclear_pa clear cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, static in use
xclear_pb clear pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, static in use
xclear_na clear cp_en clear_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xclear_nb clear_stack pd_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at 2x unit
xclear_bar_p clear_bar clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both clear pull-ups and stacks
xclear_bar_n clear_bar clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
xrelease_master_pc release_master_bar clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the master over its keeper
xrelease_master_na release_master_bar ref_sample release_master_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the sample flop's clock load
xrelease_master_nb release_master_stack clear_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at unit
xrelease_master_inv_p release_master release_master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xrelease_master_inv_n release_master release_master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
xrelease_master_keep_p release_master_bar release_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the stack
xrelease_master_keep_n release_master_bar release_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the clear
xrelease_slave_pc release_slave_bar clear_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the slave over its keeper
xrelease_slave_na release_slave_bar ref_sample_bar release_slave_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the sample flop's clock load
xrelease_slave_nb release_slave_stack release_master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at unit
xrelease_slave_keep_p release_slave_bar armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the stack
xrelease_slave_keep_n release_slave_bar armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the clear
xarmed_p armed release_slave_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the four done gate inputs
xarmed_n armed release_slave_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
* The release flop's clock gates on ref_sample are copied on fb_sample, so the two sampling edges stay matched.
xfb_sample_dummy vss fb_sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, as xrelease_master_na
xfb_sample_bar_dummy vss fb_sample_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, as xrelease_slave_na

* NEAR OUTPUT
xnear_pa near_raw_stack up_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at 4x the nfet
xnear_pb near_raw dn_late near_raw_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at 4x the nfet
xnear_na near_raw up_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnear_nb near_raw dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnear_inv_p near_bar near_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnear_inv_n near_bar near_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, balanced edges
xnear_out_p near near_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for the logic pin
xnear_out_n near near_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, balanced edges

* WIRE LOADS
cwref_clock ref_clock vss 2f $ estimated wire load
cwfb_clock fb_clock vss 2f $ estimated wire load
cwup_pulse up_pulse vss 2f $ estimated wire load
cwdn_pulse dn_pulse vss 2f $ estimated wire load
cwup_done up_done vss 2f $ estimated wire load
cwdn_done dn_done vss 2f $ estimated wire load
cwreset_bar reset_bar vss 4f $ estimated wire load, reaches both flip-flops
cwup up vss 5f $ estimated wire load to the pump
cwupb upb vss 5f $ estimated wire load to the pump
cwdn dn vss 5f $ estimated wire load to the pump
cwdnb dnb vss 5f $ estimated wire load to the pump
cwnear near vss 5f $ estimated wire load
cwarmed armed vss 3f $ estimated wire load, reaches both done gates
.ends pfd
