.subckt small_top vdd vss pd ref
+ ck0 ck90 vctrl

* BLOCKS
xbias vdd vss pd ib bias
xconv0 vdd vss pd ip in ck0 cml2cmos
xconv90 vdd vss pd qp qn ck90 cml2cmos $ second phase
xlf vctrl vss loop_filter
xclamp vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtie vdd pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends small_top

.subckt bias vdd vss pd ib
r1 vdd ib 10k
.ends bias

.subckt cml2cmos vdd vss pd inp inn out
r1 vdd out 10k
.ends cml2cmos

.subckt loop_filter vctrl vss
c1 vctrl vss 1p
.ends loop_filter

.subckt odd_block vdd vss out
r1 vdd out 1k
.ends odd_block
