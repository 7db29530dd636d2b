.subckt small_top vdd vss
xbias vdd vss pd ib bias
xodd vdd vss out odd_block
.ends small_top

.subckt bias vdd vss pd ib
r1 vdd ib 10k
.ends bias

.subckt odd_block vdd vss out
r1 vdd out 1k
.ends odd_block
