MONTAIL PFD, charge pump and loop filter testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.spice
.include ../spice/charge_pump.spice
.include ../spice/loop_filter.spice

.param vdd=1.8
.param phase=0
.csparam supply={vdd}

* SUPPLY, BIAS AND CONTROLS
vdd vdd 0 {vdd}
ibias ib_cp 0 20u
ven cp_en 0 {vdd}
vhold vctrl_hold 0 0
vmid mid_source 0 {vdd/2}
rmid mid_source vmid 100k

* REFERENCE AND FEEDBACK CLOCKS
* A positive offset delays fb. The control section moves the later edge of each run.
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} {2n+phase} 50p 50p 4.95n 10n)
rfb fb_source fb 50

* DEVICES UNDER TEST
xpfd vdd 0 ref fb up upb dn dnb near pfd
cnear near 0 20f
xcp vdd 0 up upb dn dnb cp_en vctrl_hold vmid ib_cp pump_out charge_pump
vsense pump_out vctrl 0
xlf vctrl 0 loop_filter
* The flip-flops start cleared, so the first edge sets the sign of a large offset.
.ic v(xlf.filter_zero)={vdd/2} v(xpfd.up_state)=0 v(xpfd.dn_state)=0
+ v(xpfd.up_state_bar)={vdd} v(xpfd.dn_state_bar)={vdd}

* The forcing source holds vctrl for the current runs and is released (1 TOhm) for the filter runs.
vforce force 0 {vdd/2} ac 1
rforce force vctrl 1e12

* FILTER ON ITS OWN
vfilter filter_check 0 dc {vdd/2} ac 1
xlfcheck filter_check 0 loop_filter

.option method=trap
.control
set num_threads=1

* FILTER VALUES
* C2 from the admittance at 1 GHz, then R and C1 from what is left at 1 MHz.
ac dec 10 1meg 1g
let c2_fit = imag(-i(vfilter))/(2*pi*frequency)
meas ac filter_c2 find c2_fit at=1g
let rest_r = real(-i(vfilter))
let rest_i = imag(-i(vfilter)) - 2*pi*frequency*filter_c2
let rest_mag = rest_r*rest_r + rest_i*rest_i
let rest_zr = rest_r/rest_mag
let rest_zi = -rest_i/rest_mag
meas ac filter_r find rest_zr at=1meg
meas ac filter_x find rest_zi at=1meg
let lf_r_kohm = filter_r/1e3
let lf_c1_pf = -1e12/(2*pi*1e6*filter_x)
let lf_c2_pf = filter_c2*1e12
print lf_r_kohm lf_c1_pf lf_c2_pf

* Shunt capacitance on vctrl with the idle pump attached
alter rforce = 1e-3
ac dec 10 1meg 1g
let c2_total = imag(-i(vforce))/(2*pi*frequency)
meas ac node_c2 find c2_total at=1g
let vctrl_c2_pf = node_c2*1e12
print vctrl_c2_pf

* PUMP CURRENTS WITH VCTRL FORCED
* Each current is the mean over 2 ns inside a 6 ns pulse, after the steering has settled.
let level_mid = supply/2
let level_hi = supply - 0.35
set half = "$&level_mid"
set level_hi = "$&level_hi"
set names = ( lo mid hi )
set index = 1
foreach level 0.35 $half $level_hi
  alter vforce dc = $level
  alter @vref[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
  alter @vfb[pulse] = [ 0 $&supply 8n 50p 50p 1.95n 10n ]
  tran 10p 40n 0 5p
  meas tran pump_up_avg avg i(vsense) from=36n to=38n
  set up_$names[$index] = "$&pump_up_avg"
  alter @vref[pulse] = [ 0 $&supply 8n 50p 50p 1.95n 10n ]
  alter @vfb[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
  tran 10p 40n 0 5p
  meas tran pump_dn_avg avg i(vsense) from=36n to=38n
  set dn_$names[$index] = "$&pump_dn_avg"
  let next = $index + 1
  set index = "$&next"
end
let icp_up_lo_ua = $up_lo*1e6
let icp_dn_lo_ua = -$dn_lo*1e6
let icp_up_ua = $up_mid*1e6
let icp_dn_ua = -$dn_mid*1e6
let icp_up_hi_ua = $up_hi*1e6
let icp_dn_hi_ua = -$dn_hi*1e6
let mismatch_lo_pct = 200*(icp_up_lo_ua - icp_dn_lo_ua)/(icp_up_lo_ua + icp_dn_lo_ua)
let mismatch_mid_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
let mismatch_hi_pct = 200*(icp_up_hi_ua - icp_dn_hi_ua)/(icp_up_hi_ua + icp_dn_hi_ua)
let mismatch_pct = max(max(abs(mismatch_lo_pct), abs(mismatch_mid_pct)), abs(mismatch_hi_pct))
print icp_up_lo_ua icp_dn_lo_ua icp_up_ua icp_dn_ua icp_up_hi_ua icp_dn_hi_ua
print mismatch_lo_pct mismatch_mid_pct mismatch_hi_pct mismatch_pct
let icp_mean = (icp_up_ua + icp_dn_ua)/2
set icp = "$&icp_mean"

* LARGE-OFFSET GAIN AND FROZEN PUMP, VCTRL FORCED
alter vforce dc = $half
alter @vref[pulse] = [ 0 $&supply 2.3n 50p 50p 4.95n 10n ]
alter @vfb[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
tran 10p 40n 0 5p
meas tran charge_m300 integ i(vsense) from=30n to=40n
set q_force_m300 = "$&charge_m300"
alter @vref[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
alter @vfb[pulse] = [ 0 $&supply 2.3n 50p 50p 4.95n 10n ]
tran 10p 40n 0 5p
meas tran charge_p300 integ i(vsense) from=30n to=40n
set q_force_p300 = "$&charge_p300"
alter ven dc = 0
tran 10p 40n 0 5p
meas tran charge_frozen integ i(vsense) from=30n to=40n
set q_frozen = "$&charge_frozen"
let gain_large = ($q_force_p300 - $q_force_m300)/600e-12/($icp*1e-6)
let frozen_fc = $q_frozen*1e15
print gain_large frozen_fc

* HOLD SWITCH
* vctrl forced 0.1 V above the bench's vmid, pump disabled
alter vhold dc = $&supply
let hold_level = supply/2 + 0.1
alter vforce dc = $&hold_level
op
let hold_kohm = (v(vctrl) - v(vmid))/i(vforce)/(-1e3)
print hold_kohm
alter vhold dc = 0
alter ven dc = $&supply

* PHASE OFFSET RUNS WITH THE FILTER FREE
* Offsets in ps. The charge into the filter is taken over the fourth cycle of the first seven runs.
alter rforce = 1e12
alter vforce dc = $half
set offsets = ( -20 -10 -5 0 5 10 20 -300 -150 -50 50 150 300 )
set labels = ( m20 m10 m5 0 p5 p10 p20 m300 m150 m50 p50 p150 p300 )
set index = 1
foreach offset $offsets
  let late = 2n + abs($offset)*1e-12
  if $offset < 0
    alter @vref[pulse] = [ 0 $&supply $&late 50p 50p 4.95n 10n ]
    alter @vfb[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
  else
    alter @vref[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
    alter @vfb[pulse] = [ 0 $&supply $&late 50p 50p 4.95n 10n ]
  end
  if $index < 8
    tran 10p 40n 0 5p
    meas tran cycle_charge integ i(vsense) from=30n to=40n
    set q_$labels[$index] = "$&cycle_charge"
  else
    tran 10p 40n 0 10p
  end
  let window = (time gt 38n) and (time lt 39.5n)
  let near_level = vecmax(v(near)*window)
  let near_bit = near_level gt 0.5*supply
  set near_$labels[$index] = "$&near_bit"
  if $offset = 0
    meas tran zero_up_rise when v(up)=$half rise=1 td=31n
    meas tran zero_up_fall when v(up)=$half fall=1 td=31n
    meas tran zero_dn_rise when v(dn)=$half rise=1 td=31n
    meas tran zero_dn_fall when v(dn)=$half fall=1 td=31n
    let overlap = min(zero_up_fall, zero_dn_fall) - max(zero_up_rise, zero_dn_rise)
    set reset_time = "$&overlap"
    meas tran zero_vctrl_max max v(vctrl) from=30n to=40n
    meas tran zero_vctrl_min min v(vctrl) from=30n to=40n
    let ripple = zero_vctrl_max - zero_vctrl_min
    set ripple = "$&ripple"
    meas tran zero_supply_avg avg i(vdd) from=30n to=40n
    set supply_current = "$&zero_supply_avg"
  end
  let next = $index + 1
  set index = "$&next"
end
let reset_ps = $reset_time*1e12
let qcycle_fc = $q_0*1e15
let static_phase_error_ps = qcycle_fc/($icp*1e-3)
let vctrl_ripple_mv = $ripple*1e3
let supply_ua = -$supply_current*1e6
print reset_ps qcycle_fc static_phase_error_ps vctrl_ripple_mv supply_ua

* DEAD ZONE
* Gain is the local slope of charge against offset over Icp; a dead zone shows as a gain near 0.
let q_m20_fc = $q_m20*1e15
let q_m10_fc = $q_m10*1e15
let q_m5_fc = $q_m5*1e15
let q_p5_fc = $q_p5*1e15
let q_p10_fc = $q_p10*1e15
let q_p20_fc = $q_p20*1e15
print q_m20_fc q_m10_fc q_m5_fc qcycle_fc q_p5_fc q_p10_fc q_p20_fc
let fc_per_ps = $icp*1e-3
let gain_m20_m10 = (q_m10_fc - q_m20_fc)/10/fc_per_ps
let gain_m10_m5 = (q_m5_fc - q_m10_fc)/5/fc_per_ps
let gain_m5_0 = (qcycle_fc - q_m5_fc)/5/fc_per_ps
let gain_0_p5 = (q_p5_fc - qcycle_fc)/5/fc_per_ps
let gain_p5_p10 = (q_p10_fc - q_p5_fc)/5/fc_per_ps
let gain_p10_p20 = (q_p20_fc - q_p10_fc)/10/fc_per_ps
let gain_min = min(min(min(gain_m20_m10, gain_m10_m5), min(gain_m5_0, gain_0_p5)), min(gain_p5_p10, gain_p10_p20))
let gain_max = max(max(max(gain_m20_m10, gain_m10_m5), max(gain_m5_0, gain_0_p5)), max(gain_p5_p10, gain_p10_p20))
print gain_min gain_max

* LOCK WINDOW
let near_m300 = $near_m300
let near_m150 = $near_m150
let near_m50 = $near_m50
let near_0 = $near_0
let near_p50 = $near_p50
let near_p150 = $near_p150
let near_p300 = $near_p300
print near_m300 near_m150 near_m50 near_0 near_p50 near_p150 near_p300

* Window edges by bisection on each side, three cycles a run
foreach side 1 -1
  set inside = 0
  set outside = 200
  repeat 6
    let trial_value = ($inside + $outside)/2
    set trial = "$&trial_value"
    let late = 2n + $trial*1e-12
    if $side > 0
      alter @vref[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
      alter @vfb[pulse] = [ 0 $&supply $&late 50p 50p 4.95n 10n ]
    else
      alter @vref[pulse] = [ 0 $&supply $&late 50p 50p 4.95n 10n ]
      alter @vfb[pulse] = [ 0 $&supply 2n 50p 50p 4.95n 10n ]
    end
    tran 10p 30n 0 10p
    let window = (time gt 28n) and (time lt 29.5n)
    let near_level = vecmax(v(near)*window)
    if near_level gt 0.5*supply
      set inside = $trial
    else
      set outside = $trial
    end
  end
  let edge = ($inside + $outside)/2
  if $side > 0
    set edge_pos = "$&edge"
  else
    set edge_neg = "$&edge"
  end
end
let window_pos_ps = $edge_pos
let window_neg_ps = -$edge_neg
let window_asym_pct = 200*($edge_pos - $edge_neg)/($edge_pos + $edge_neg)
print window_pos_ps window_neg_ps window_asym_pct
.endc
.end
