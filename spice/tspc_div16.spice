.subckt tspc_div16 vdd vss pd clk out

* POWER-DOWN
* The converter holds clk low in power-down, which leaves the y node of stage 1 and the qb nodes of the later
* stages undriven. Leakage parks them near mid-rail (58 uA through the next gates at tt), so pd pins each one.
* Stage 1 then holds clock2 low, and every later stage sits in its clock-low phase.
xpdinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum inverter
xpdinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum inverter
xpd_y1 y1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, y1 has no other driver then
xpd_qb2 qb2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, qb2 has no other driver then
xpd_qb3 qb3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, qb3 has no other driver then
xpd_qb4 qb4 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, qb4 has no other driver then

* INPUT INVERTER
xinput_n clock1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the ck0 net
xinput_p clock1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for equal edges

* STAGE 1
* Each stage is a TSPC flip-flop with qb fed back as d. There is no reset.
* Every stage node is driven in one of the two clock phases, which flushes
* any start state, and division starts on its own.
xs1_p1 x1_stack qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, margin over 2 GHz at ss
xs1_p2 x1 clock1 x1_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, margin over 2 GHz at ss
xs1_n1 x1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges x1 in the clock-high phase
xs1_p3 y1 clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y1 in one clock-low phase
xs1_n2 y1 x1 y1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, margin over 2 GHz at ss
xs1_n3 y1_stack clock1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, margin over 2 GHz at ss
xs1_p4 qb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls qb1 up within the clock-high phase
xs1_n4 qb1 clock1 qb1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, margin over 2 GHz at ss
xs1_n5 qb1_stack y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, margin over 2 GHz at ss
xs1_bn clock2 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the four clock gates of stage 2
xs1_bp clock2 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the four clock gates of stage 2

* STAGE 2
xs2_p1 x2_stack qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of stage 1 at half the rate
xs2_p2 x2 clock2 x2_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of stage 1 at half the rate
xs2_n1 x2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 800 MHz
xs2_p3 y2 clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about half of stage 1
xs2_n2 y2 x2 y2_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about half of stage 1
xs2_n3 y2_stack clock2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about half of stage 1
xs2_p4 qb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about half of stage 1
xs2_n4 qb2 clock2 qb2_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about half of stage 1
xs2_n5 qb2_stack y2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about half of stage 1
xs2_bn clock3 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives stage 3
xs2_bp clock3 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges

* STAGE 3
xs3_p1 x3_stack qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 400 MHz
xs3_p2 x3 clock3 x3_stack vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 400 MHz
xs3_n1 x3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_p3 y3 clock3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_n2 y3 x3 y3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_n3 y3_stack clock3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_p4 qb3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 400 MHz
xs3_n4 qb3 clock3 qb3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_n5 qb3_stack y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_bn clock4 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 400 MHz
xs3_bp clock4 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 400 MHz

* STAGE 4
xs4_p1 x4_stack qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 200 MHz
xs4_p2 x4 clock4 x4_stack vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 200 MHz
xs4_n1 x4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_p3 y4 clock4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_n2 y4 x4 y4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_n3 y4_stack clock4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_p4 qb4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 200 MHz
xs4_n4 qb4 clock4 qb4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_n5 qb4_stack y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_bn q4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, clocked at 200 MHz
xs4_bp q4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, clocked at 200 MHz

* OUTPUT DRIVER
xout1_n out_b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper about 3 toward the last stage
xout1_p out_b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for equal edges
xout2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ PFD input and a 20 fF pin
xout2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges

* WIRE LOADS
cwclock1 clock1 vss 2f $ estimated wire load
cwclock2 clock2 vss 2f $ estimated wire load
cwclock3 clock3 vss 2f $ estimated wire load
cwclock4 clock4 vss 2f $ estimated wire load
cwout out vss 5f $ estimated wire load to the PFD and the logic

.ends tspc_div16
