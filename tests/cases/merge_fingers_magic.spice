* two latch fingers with their diffusion nets swapped, a clock finger, a resistor and a capacitor
.subckt div
X0 out gate mid vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=4 l=0.15
X1 mid gate out vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=2.0 ps=12.0 w=4 l=0.15
X2 mid clk tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.3 ps=2.0 w=3
+ l=0.15
X3 vdd out vss sky130_fd_pr__res_high_po_5p73 l=5.38
C0 out vss 1.5f
.ends
