.subckt small_top vdd vss
xbias vdd vss pd ib bias
rleak vdd vss 1meg
.ends small_top

.subckt bias vdd vss pd ib
r1 vdd ib 10k
.ends bias
