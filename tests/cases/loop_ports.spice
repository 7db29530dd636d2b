.subckt amp_cmp vdd vss inp inn ib_cmp strobe level0 level1 level2
+ level3 level4 level5 level6 ok
xbias ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp_cmp

.subckt montail_stand_in vdd vss ref fb_clk
+ params: f_lock=3.2e9 kvco=55e6
.ends montail_stand_in
