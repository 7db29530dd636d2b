TSPC divide-by-16: ratio, duty and current at 1.6 GHz, ratio at 2.0 GHz, start from any state
.include ../spice/tspc_div16.spice

.param vdd=1.8
.param period=625p
.param fast_period=500p

* SUPPLIES
* Only the main divider runs from vdd, so i(vdd) is its own current. The others
* share a second supply, and one more divider sees a slow supply ramp.
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 40n {vdd})

* CLOCKS
vclk clk_source 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vclk_fast fast_source 0 pulse(0 {vdd} 0 40p 40p {fast_period/2-40p} {fast_period})
rclk clk_source clk 50
rclk_fast fast_source clk_fast 50
rclk_high clk_source clk_high 50
rclk_mixed clk_source clk_mixed 50
rclk_mid clk_source clk_mid 50
rclk_ramp clk_source clk_ramp 50

* DIVIDERS
xdiv vdd 0 0 clk out tspc_div16
xfast vdd_aux 0 0 clk_fast out_fast tspc_div16
xhigh vdd_aux 0 0 clk_high out_high tspc_div16
xmixed vdd_aux 0 0 clk_mixed out_mixed tspc_div16
xmid vdd_aux 0 0 clk_mid out_mid tspc_div16
xramp vdd_ramp 0 0 clk_ramp out_ramp tspc_div16

* LOADS
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_fast out_fast 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_high out_high 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_mixed out_mixed 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_mid out_mid 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_ramp out_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* START STATES
* The run starts from these node voltages (uic) and every other node at 0 V,
* so the main divider starts with all nodes low. xhigh starts with every stage
* node high, xmixed with neighbouring stages in opposite states, and xmid with
* every node at mid-supply. The supplies start at vdd, because a step from 0 V
* would couple into the set nodes.
.ic v(vdd)={vdd} v(vdd_aux)={vdd}
.ic v(xhigh.x1)={vdd} v(xhigh.y1)={vdd} v(xhigh.qb1)={vdd} v(xhigh.clock2)={vdd}
+ v(xhigh.x2)={vdd} v(xhigh.y2)={vdd} v(xhigh.qb2)={vdd} v(xhigh.clock3)={vdd}
+ v(xhigh.x3)={vdd} v(xhigh.y3)={vdd} v(xhigh.qb3)={vdd} v(xhigh.clock4)={vdd}
+ v(xhigh.x4)={vdd} v(xhigh.y4)={vdd} v(xhigh.qb4)={vdd} v(xhigh.q4)={vdd}
.ic v(xmixed.x1)={vdd} v(xmixed.y1)=0 v(xmixed.qb1)={vdd} v(xmixed.clock2)=0
+ v(xmixed.x2)=0 v(xmixed.y2)={vdd} v(xmixed.qb2)=0 v(xmixed.clock3)={vdd}
+ v(xmixed.x3)={vdd} v(xmixed.y3)=0 v(xmixed.qb3)={vdd} v(xmixed.clock4)=0
+ v(xmixed.x4)=0 v(xmixed.y4)={vdd} v(xmixed.qb4)=0 v(xmixed.q4)={vdd}
.ic v(xmid.x1)={vdd/2} v(xmid.y1)={vdd/2} v(xmid.qb1)={vdd/2} v(xmid.clock2)={vdd/2}
+ v(xmid.x2)={vdd/2} v(xmid.y2)={vdd/2} v(xmid.qb2)={vdd/2} v(xmid.clock3)={vdd/2}
+ v(xmid.x3)={vdd/2} v(xmid.y3)={vdd/2} v(xmid.qb3)={vdd/2} v(xmid.clock4)={vdd/2}
+ v(xmid.x4)={vdd/2} v(xmid.y4)={vdd/2} v(xmid.qb4)={vdd/2} v(xmid.q4)={vdd/2}

.option method=trap
.control
set num_threads=1
tran 2p 110n 0 5p uic

let half = mean(v(vdd))/2
meas tran clock_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=110
meas tran fast_clock_span trig v(clk_fast) val=$&half rise=10 targ v(clk_fast) val=$&half rise=110
let clock_period = clock_span/100
let fast_clock_period = fast_clock_span/100

* MAIN DIVIDER AT 1.6 GHz
meas tran span trig v(out) val=$&half td=50n rise=1 targ v(out) val=$&half td=50n rise=5
meas tran first_rise when v(out)=$&half td=50n rise=1
meas tran next_fall when v(out)=$&half td=$&first_rise fall=1
meas tran main_current avg i(vdd) from=50n to=90n
let div_ratio = span/4/clock_period
let duty_pct = 100*(next_fall - first_rise)/(span/4)
let idd_ua = -1e6*main_current

* 2.0 GHz
meas tran fast_span trig v(out_fast) val=$&half td=50n rise=1 targ v(out_fast) val=$&half td=50n rise=5
let ratio_2g0 = fast_span/4/fast_clock_period

* START STATES AND SUPPLY RAMP
meas tran high_span trig v(out_high) val=$&half td=50n rise=1 targ v(out_high) val=$&half td=50n rise=5
meas tran mixed_span trig v(out_mixed) val=$&half td=50n rise=1 targ v(out_mixed) val=$&half td=50n rise=5
meas tran mid_span trig v(out_mid) val=$&half td=50n rise=1 targ v(out_mid) val=$&half td=50n rise=5
meas tran ramp_span trig v(out_ramp) val=$&half td=50n rise=1 targ v(out_ramp) val=$&half td=50n rise=5
let ratio_start_high = high_span/4/clock_period
let ratio_start_mixed = mixed_span/4/clock_period
let ratio_start_mid = mid_span/4/clock_period
let ratio_supply_ramp = ramp_span/4/clock_period

print div_ratio duty_pct idd_ua ratio_2g0
print ratio_start_high ratio_start_mixed ratio_start_mid ratio_supply_ramp
.endc
.end
