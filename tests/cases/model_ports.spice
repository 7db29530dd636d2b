.subckt other a b
.ends other
.subckt charge_pump vdd vss up upb dn dnb
+ cp_en vctrl_hold vmid ib_cp
+ vctrl
xm1 vctrl up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends charge_pump
