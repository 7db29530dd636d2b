MONTAIL whole PLL with pd high: supply current
.include ../spice/coil_main.spice
.include ../spice/coil_tail.spice
.include ../spice/vco.spice
.include ../spice/montail.spice

.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* The logic holds pd high out of reset, with vctrl held, the pump off and the outputs gated. The codes are those
* of the first sequencer step.
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k
vvctrl_hold vctrl_hold_drive 0 {vdd}
rvctrl_hold vctrl_hold_drive vctrl_hold 1k
vcp_en cp_en_drive 0 0
rcp_en cp_en_drive cp_en 1k
vout_en out_en_drive 0 0
rout_en out_en_drive out_en 1k
vamp_strobe amp_strobe_drive 0 0
ramp_strobe amp_strobe_drive amp_strobe 1k
vfallback fallback_drive 0 {vdd}
rfallback fallback_drive fallback 1k
vband4 band4_drive 0 {vdd}
rband4 band4_drive band4 1k
vtail2 tail2_drive 0 {vdd}
rtail2 tail2_drive tail2 1k
vlow low_drive 0 0
rband0 low_drive band0 1k
rband1 low_drive band1 1k
rband2 low_drive band2 1k
rband3 low_drive band3 1k
rtail0 low_drive tail0 1k
rtail1 low_drive tail1 1k
rcur0 low_drive cur0 1k
rcur1 low_drive cur1 1k
rcur2 low_drive cur2 1k
ramp_level0 low_drive amp_level0 1k
ramp_level1 low_drive amp_level1 1k
ramp_level2 low_drive amp_level2 1k
ramp_level3 low_drive amp_level3 1k
ramp_level4 low_drive amp_level4 1k
ramp_level5 low_drive amp_level5 1k
ramp_level6 low_drive amp_level6 1k

* REFERENCE
* The reference keeps running in power-down, so the PFD's input stage is counted.
vref ref_drive 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref ref_drive ref 50

* PLL AND LOADS
x1 vdd 0 ref pd band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 cp_en vctrl_hold
+ amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6 amp_ok near
+ fb_clk out_en ck0 ck90 ck180 ck270 vctrl montail
xload_ck0 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck90 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck180 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck270 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_fb fb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xload_near near 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xload_ok amp_ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* START
* The varactor model overflows (cosh) in the first operating-point iterations unless vctrl and the tank start
* near mid-rail.
.ic v(vctrl)={vdd/2} v(x1.tankp)={vdd/2} v(x1.tankn)={vdd/2}

.options method=trap
.control
set num_threads=1
tran 100p 60n

* SUPPLY CURRENT
* Averaged over four reference cycles after 20 ns. The control drivers draw from their own sources, not vdd.
meas tran supply_current avg i(vdd) from=20n to=60n
meas tran supply_peak min i(vdd) from=20n to=60n
let supply_ua = -1e6*supply_current
let supply_peak_ua = -1e6*supply_peak
print supply_ua supply_peak_ua
.endc
.end
