.subckt tspc_load vdd vss clk

* INPUT INVERTER
xinput_n clock1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the divider's input inverter
xinput_p clock1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's input inverter

* STAGE 1 CLOCK GATES
* Drain and source sit on the rail that turns each device off, so the gates load clock1 as in the divider and draw no current.
xgate_p2 vdd clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xs1_p2
xgate_p3 vdd clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_p3
xgate_n3 vss clock1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_n3
xgate_n4 vss clock1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1_n4

* WIRE LOADS
cwclock1 clock1 vss 2f $ estimated wire load, as in the divider

.ends tspc_load
