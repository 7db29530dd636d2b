.subckt small_top vdd vss
xbias vdd vss pd ib bias

.subckt bias vdd vss pd ib
r1 vdd ib 10k
.ends bias
