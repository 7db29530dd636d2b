.subckt leaf a b vss
xm1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
.subckt top p n vss
xleft p n vss leaf
.ends top
