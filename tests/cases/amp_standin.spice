* Stand-ins for the bias block and the comparator. The comparator reads the bench's envelope node and trips
* exactly at TRIP_BASE plus TRIP_STEP a code above code 16, plus TRIP_QUIET times the share of vdd by which a
* 50 ns average of the strobe lies under vdd, and ok follows the decision while the strobe is high.
.global envelope
.subckt bias vdd vss pd ib_vco ib_cp ib_cml ib_cmp vmid
rstandin_vmid vmid vss 10k
rstandin_ib ib_cmp vss 100k
.ends bias

.subckt amp_cmp vdd vss inp inn ib_cmp strobe level0 level1 level2 level3 level4 level5 level6 ok
bcode code vss v = (v(level0) > v(vdd) / 2 ? 1 : 0) + (v(level1) > v(vdd) / 2 ? 2 : 0) + (v(level2) > v(vdd) / 2 ? 4 : 0)
+ + (v(level3) > v(vdd) / 2 ? 8 : 0) + (v(level4) > v(vdd) / 2 ? 16 : 0) + (v(level5) > v(vdd) / 2 ? 32 : 0)
+ + (v(level6) > v(vdd) / 2 ? 64 : 0)
rstrobe_average strobe strobe_average 50k
cstrobe_average strobe_average vss 1p
bok vss ok i = v(strobe) > v(vdd) / 2 ? 1e-3 * ((v(envelope) > TRIP_BASE + TRIP_STEP * (v(code) - 16)
+ + TRIP_QUIET * (1 - v(strobe_average) / v(vdd)) ? v(vdd) : 0) - v(ok)) : 0
cok ok vss 10f
rok ok vss 1g
rcode code vss 1meg
rinp inp inn 1meg
.ends amp_cmp

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cstandin c0 c1 {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1
