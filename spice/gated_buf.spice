.subckt gated_buf vdd vss pd clk en out

* CONTROL INPUTS
xpd_inv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, small
xpd_inv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ static input, small
xen_inv1_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, small
xen_inv1_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ static input, small
xen_inv2_n en_sync en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, small
xen_inv2_p en_sync en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ static input, small

* LOCAL CLOCKS
* The latch has its own small inverter so that it opens right after clk falls.
* The flops switch later, on clk_b and flop_clk, and a new q2_b reaches the
* latch only after it has closed.
xclk_inv_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight pass gates and the next inverter
xclk_inv_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight pass gates and the next inverter
xflop_inv_n flop_clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight pass gates
xflop_inv_p flop_clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight pass gates
xlatch_inv_n latch_clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates only, so the latch opens early
xlatch_inv_p latch_clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gates only, so the latch opens early

* SYNCHRONISER
xsync1_pass_m_n en_sync clk_b sync1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync1_pass_m_p en_sync flop_clk sync1_master vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync1_clear_m_na sync1_master_b sync1_master sync1_clear_m_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync1_clear_m_nb sync1_clear_m_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync1_clear_m_pa sync1_master_b sync1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync1_clear_m_pb sync1_master_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync1_keep_m_n sync1_master_keep sync1_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync1_keep_m_p sync1_master_keep sync1_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync1_hold_m_n sync1_master_keep flop_clk sync1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync1_hold_m_p sync1_master_keep clk_b sync1_master vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync1_pass_s_n sync1_master_b flop_clk sync1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync1_pass_s_p sync1_master_b clk_b sync1_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync1_clear_s_pa q1 sync1_slave sync1_clear_s_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pfets, 1.26 for the rise
xsync1_clear_s_pb sync1_clear_s_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pfets, 1.26 for the rise
xsync1_clear_s_na q1 sync1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears q while pd is high
xsync1_clear_s_nb q1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears q while pd is high
xsync1_keep_s_n q1_b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync1_keep_s_p q1_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync1_hold_s_n q1_b clk_b sync1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync1_hold_s_p q1_b flop_clk sync1_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate

xsync2_pass_m_n q1 clk_b sync2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync2_pass_m_p q1 flop_clk sync2_master vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync2_clear_m_na sync2_master_b sync2_master sync2_clear_m_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync2_clear_m_nb sync2_clear_m_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync2_clear_m_pa sync2_master_b sync2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync2_clear_m_pb sync2_master_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stores 0 while pd is high
xsync2_keep_m_n sync2_master_keep sync2_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync2_keep_m_p sync2_master_keep sync2_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xsync2_hold_m_n sync2_master_keep flop_clk sync2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync2_hold_m_p sync2_master_keep clk_b sync2_master vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync2_pass_s_n sync2_master_b flop_clk sync2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync2_pass_s_p sync2_master_b clk_b sync2_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate
xsync2_clear_s_pa q2 sync2_slave sync2_clear_s_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pfets, 1.26 for the rise
xsync2_clear_s_pb sync2_clear_s_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pfets, 1.26 for the rise
xsync2_clear_s_na q2 sync2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears q while pd is high
xsync2_clear_s_nb q2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears q while pd is high
xsync2_keep_s_n q2_b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also feeds the gate latch
xsync2_keep_s_p q2_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ also feeds the gate latch
xsync2_hold_s_n q2_b clk_b sync2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xsync2_hold_s_p q2_b flop_clk sync2_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate

* GATE LATCH
* Transparent while clk is low, so gate moves only in the low phase. pd clears
* gate at once in either phase. A pulse cut short that way comes at power-down,
* when the clock itself is stopping.
xlatch_pass_n q2_b latch_clk_b latch_in vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ opens on clk and its own clk_b
xlatch_pass_p q2_b clk latch_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens on clk and its own clk_b
xlatch_clear_pa gate latch_in latch_clear_mid vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ stacked pfets 2x the nfets, drive the NAND's wide gate input
xlatch_clear_pb latch_clear_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ stacked pfets 2x the nfets, drive the NAND's wide gate input
xlatch_clear_na gate latch_in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate settles early in the low phase
xlatch_clear_nb gate pd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate settles early in the low phase
xlatch_keep_n latch_hold gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xlatch_keep_p latch_hold gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xlatch_hold_n latch_hold clk latch_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pass gate
xlatch_hold_p latch_hold latch_clk_b latch_in vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small pass gate

* OUTPUT DRIVER
* A NAND and one inverter. Every stage adds its own delay mismatch, so two large stages spread the pins less
* than the first cut's NAND and three tapered inverters.
xdrive_nand_na drive0 clk drive_nand_mid vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=4 ad=1.462 as=2.192 pd=11.24 ps=16.86 $ clk input next to the output, area against delay mismatch
xdrive_nand_nb drive_nand_mid gate vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=4 ad=1.462 as=2.192 pd=11.24 ps=16.86 $ in series with the clk input, as wide
xdrive_nand_pa drive0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ sets the high time of out, area against delay mismatch
xdrive_nand_pb drive0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while enabled, only holds drive0 high when gated
xdrive_out_n out drive0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 fF, ratio sets the duty at the pin
xdrive_out_p out drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16 $ 100 fF, ratio sets the duty at the pin

* WIRE LOADS
cwflop_clk flop_clk vss 3f $ estimated wire load
cwclk_b clk_b vss 4f $ estimated wire load
cwout out vss 5f $ estimated wire load to the pin

.ends gated_buf
