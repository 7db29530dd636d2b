.subckt det vdd vss inp inn peak
xdp vdd inp peak peak sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xdn vdd inn peak peak sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr1 inp mid vss sky130_fd_pr__res_high_po_0p35 l=200
xcc inn gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmg vdd gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhold peak vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xfar vdd peak out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends det
.subckt odd a b
xd1 a b sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends odd
