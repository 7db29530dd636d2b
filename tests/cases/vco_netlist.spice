.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1 a inner sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1 inner vss vss sky130_fd_pr__res_high_po w=0.35 l=10
cw a vss 5f
.ends leaf
.subckt top p n vss
xleft p n vss leaf
xright n
+ p vss leaf
.ends top
