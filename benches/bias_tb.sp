MONTAIL bias start-up, output currents and vmid settling
.include ../spice/bias.spice
.include ../spice/charge_pump.spice
.include ../spice/loop_filter.spice
.param vdd=1.8
.options method=trap

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd})

* RAMP WITH PD LOW
vpda pdsrca 0 0
rpda pdsrca pda 1k
xa vdd 0 pda vcoa cpa cmla cmpa vmida bias
vvcoa vcoa 0 pwl(0 0 1u {vdd-0.8})
vcpa cpa 0 pwl(0 0 1u {vdd-0.8})
vcmla cmla 0 pwl(0 0 1u 0.7)
vcmpa cmpa 0 pwl(0 0 1u 0.6)

* RAMP WITH PD HIGH, RELEASED AT 3 US
vddb vddb 0 pwl(0 0 1u {vdd})
vpdb pdsrcb 0 pwl(0 0 1u {vdd} 3u {vdd} 3.05u 0)
rpdb pdsrcb pdb 1k
xb vddb 0 pdb vcob cpb cmlb cmpb vmidb bias
vvcob vcob 0 pwl(0 0 1u {vdd-0.8})
vcpb cpb 0 pwl(0 0 1u {vdd-0.8})
vcmlb cmlb 0 pwl(0 0 1u 0.7)
vcmpb cmpb 0 pwl(0 0 1u 0.6)
cpdb pdb 0 5f

* VMID HOLD INTO THE LOOP FILTER
* Each copy restarts with the filter left at one end of the pump window, holds vctrl to vmid through the pump's
* own gate, and must settle within the 256 reference cycles of the first sequencer step. The supply is up and pd
* low from the start, as in a restart.
* vctrl_hold rises at 100 ns, once vmid stands at its own level. Held from the start, the operating point pulled
* vmid to the filter's voltage, so the error began at zero.
vddc vddc 0 {vdd}
vpdc pdsrcc 0 0
rpdc pdsrcc pdc 1k
vholdc holdsrcc 0 pwl(0 0 100n 0 101n {vdd})
rholdc holdsrcc holdc 1k
vlowc lowc 0 0
vhighc highc 0 {vdd}

xlow vddc 0 pdc vcol cplow cmll cmpl vmidl bias
rvcol vddc vcol 10k
rcml cmll 0 7k
rcmpl cmpl 0 30k
xcplow vddc 0 lowc highc lowc highc lowc holdc vmidl cplow vctrll charge_pump
xlflow vctrll 0 loop_filter

xhigh vddc 0 pdc vcoh cphigh cmlh cmph vmidh bias
rvcoh vddc vcoh 10k
rcmh cmlh 0 7k
rcmph cmph 0 30k
xcphigh vddc 0 lowc highc lowc highc lowc holdc vmidh cphigh vctrlh charge_pump
xlfhigh vctrlh 0 loop_filter

.ic v(vctrll)=0.35 v(xlflow.filter_zero)=0.35
.ic v(vctrlh)={vdd-0.35} v(xlfhigh.filter_zero)={vdd-0.35}

* IDEAL REFERENCE
* A copy of the reference resistor with exactly vdd/4 across it gives the
* current that the reference should make at this corner.
vcheck check 0 {vdd/4}
xrcheck1 check check_mid 0 sky130_fd_pr__res_high_po_0p69 l=22.24
xrcheck2 check_mid 0 0 sky130_fd_pr__res_high_po_0p69 l=22.24

.tran 1n 7u

.control
set num_threads=1
run

* START-UP FROM THE RAMP
* The beta current is read as the voltage on its degeneration resistor. It may
* settle before the supply reaches 90%, so the delay is floored at zero.
let vsupply = v(vdd)[length(v(vdd))-1]
let vrise = 0.9*vsupply
meas tran tsupply when v(vdd)=$&vrise rise=1
meas tran vbeta_final avg v(xa.vdegen) from=6u to=7u
let threshold = 0.9*vbeta_final
meas tran tbeta when v(xa.vdegen)=$&threshold rise=last
let startup_ns = (tbeta - tsupply)*1e9
if startup_ns < 0
  let startup_ns = 0
end
print startup_ns

* START-UP AFTER POWER-DOWN
let vhalf = vsupply/2
meas tran tpd_release when v(pdb)=$&vhalf fall=1
meas tran vbeta_pd_final avg v(xb.vdegen) from=6u to=7u
let threshold = 0.9*vbeta_pd_final
meas tran tbeta_pd when v(xb.vdegen)=$&threshold rise=last
let startup_pd_ns = (tbeta_pd - tpd_release)*1e9
print startup_pd_ns

* CURRENTS IN POWER-DOWN
let leak = abs(i(vvcob)) + abs(i(vcpb)) + abs(i(vcmlb)) + abs(i(vcmpb))
meas tran leak_max max leak from=2u to=2.9u
meas tran idd_pd min i(vddb) from=2u to=2.9u
let pd_leak_na = leak_max*1e9
let pd_supply_ua = -idd_pd*1e6
print pd_leak_na pd_supply_ua

* OUTPUT CURRENTS
meas tran ivco avg i(vvcoa) from=6u to=7u
meas tran icp avg i(vcpa) from=6u to=7u
meas tran icml avg i(vcmla) from=6u to=7u
meas tran icmp avg i(vcmpa) from=6u to=7u
meas tran icp_pd avg i(vcpb) from=6u to=7u
meas tran idd avg i(vdd) from=6u to=7u
let ib_vco_ua = -ivco*1e6
let ib_cp_ua = -icp*1e6
let ib_cml_ua = icml*1e6
let ib_cmp_ua = icmp*1e6
let ib_cp_after_pd_ua = -icp_pd*1e6
let supply_ua = -idd*1e6
print ib_vco_ua ib_cp_ua ib_cml_ua ib_cmp_ua ib_cp_after_pd_ua supply_ua
meas tran icheck avg i(vcheck) from=6u to=7u
let iref_ideal_ua = -icheck*1e6
let ib_cp_error_pct = (ib_cp_ua/(iref_ideal_ua) - 1)*100
print iref_ideal_ua ib_cp_error_pct

* VMID SETTLING
* The error is vctrl against vmid_ref, the divider node that the follower copies. Against the follower's own
* output it hid the follower's drop under the filter's current, up to 70 mV at ss. The wait of the first
* sequencer step ends 2.56 us after the hold closes. The settling time is read from the waveform after the
* run (model.vmid), which fails when vctrl has not stayed within 10 mV by the end.
wrdata bias_vmid.data v(vctrll) v(xlow.vmid_ref) v(vctrlh) v(xhigh.vmid_ref) v(holdc)
let error_low = abs(v(vctrll) - v(xlow.vmid_ref))
let error_high = abs(v(vctrlh) - v(xhigh.vmid_ref))
meas tran error_low_end find error_low at=2.66u
meas tran error_high_end find error_high at=2.66u
let vmid_error_mv = 1e3*max(error_low_end, error_high_end)
meas tran vmid_restart avg v(vmidl) from=6u to=7u
let vmid_offset_mv = 1e3*(vmid_restart - vsupply/2)
print vmid_error_mv vmid_offset_mv

* DIVIDERS
meas tran vmid_final avg v(vmida) from=6u to=7u
meas tran vref_final avg v(xa.vref) from=6u to=7u
let vmid_ratio = vmid_final/vsupply
let vref_ratio = vref_final/vsupply
print vmid_ratio vref_ratio
.endc

.end
