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

* METERED COPY
* The same top, block by block, each on its own supply source, so the total can be read by block. The
* total the rows judge comes from the montail instance above, and the sum of the blocks must match it.
vdd_bias vdd_bias 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vdd_quad vdd_quad 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_fb vdd_fb 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_gate vdd_gate 0 {vdd}
xmbias vdd_bias 0 pd mib_vco mib_cp mib_cml mib_cmp mvmid bias
xmvco vdd_vco 0 pd mvctrl mib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 mtankp mtankn vco
xmamp vdd_amp 0 mtankp mtankn mib_cmp amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5
+ amp_level6 mamp_ok amp_cmp
xmquad vdd_quad 0 mtankp mtankn mib_cml mip min mqp mqn quad_div
xmconv0 vdd_conv 0 pd mip min mck0_raw cml2cmos
xmconv90 vdd_conv 0 pd mqp mqn mck90_raw cml2cmos
xmconv180 vdd_conv 0 pd min mip mck180_raw cml2cmos
xmconv270 vdd_conv 0 pd mqn mqp mck270_raw cml2cmos
xmfb vdd_fb 0 pd mck0_raw mfb_clk tspc_div16
xmload90 vdd_fb 0 mck90_raw tspc_load
xmload180 vdd_fb 0 mck180_raw tspc_load
xmload270 vdd_fb 0 mck270_raw tspc_load
xmpfd vdd_pfd 0 pd cp_en ref mfb_clk mup mupb mdn mdnb mnear pfd
xmcp vdd_cp 0 mup mupb mdn mdnb cp_en vctrl_hold mvmid mib_cp mvctrl charge_pump
xmlf mvctrl 0 loop_filter
xmgate0 vdd_gate 0 pd mck0_raw out_en mck0 gated_buf
xmgate90 vdd_gate 0 pd mck90_raw out_en mck90 gated_buf
xmgate180 vdd_gate 0 pd mck180_raw out_en mck180 gated_buf
xmgate270 vdd_gate 0 pd mck270_raw out_en mck270 gated_buf
xmload_ck0 mck0 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xmload_ck90 mck90 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xmload_ck180 mck180 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xmload_ck270 mck270 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xmload_fb mfb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xmload_near mnear 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmload_ok mamp_ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* START
* pd clamps the tank to vss, so both copies start there. Started at mid-rail, the comparator's common-mode
* node (100 ns) was still falling in the window. vctrl starts at mid-rail because the varactor model
* overflows (cosh) in the first operating-point iterations from other points.
.ic v(vctrl)={vdd/2} v(x1.tankp)=0 v(x1.tankn)=0
.ic v(mvctrl)={vdd/2} v(mtankp)=0 v(mtankn)=0

* The first direct Newton step of the operating point can take a floating varactor gate out of the kit
* model's cosh range at ff and 105 C, so the operating point goes straight to gmin stepping.
.options method=trap noopiter
.control
set num_threads=1
tran 100p 60n

* SUPPLY CURRENT
* Averaged over four reference cycles after 20 ns. The control drivers draw from their own sources, not vdd.
meas tran supply_current avg i(vdd) from=20n to=60n
meas tran supply_peak min i(vdd) from=20n to=60n
let supply_ua = -1e6*supply_current
let supply_peak_ua = -1e6*supply_peak

* SHARE OF EACH BLOCK
meas tran bias_current avg i(vdd_bias) from=20n to=60n
meas tran vco_current avg i(vdd_vco) from=20n to=60n
meas tran amp_current avg i(vdd_amp) from=20n to=60n
meas tran quad_current avg i(vdd_quad) from=20n to=60n
meas tran conv_current avg i(vdd_conv) from=20n to=60n
meas tran fb_current avg i(vdd_fb) from=20n to=60n
meas tran pfd_current avg i(vdd_pfd) from=20n to=60n
meas tran cp_current avg i(vdd_cp) from=20n to=60n
meas tran gate_current avg i(vdd_gate) from=20n to=60n
let bias_ua = -1e6*bias_current
let vco_ua = -1e6*vco_current
let amp_ua = -1e6*amp_current
let quad_ua = -1e6*quad_current
let conv_ua = -1e6*conv_current
let fb_ua = -1e6*fb_current
let pfd_ua = -1e6*pfd_current
let cp_ua = -1e6*cp_current
let gate_ua = -1e6*gate_current
let blocks_ua = bias_ua + vco_ua + amp_ua + quad_ua + conv_ua + fb_ua + pfd_ua + cp_ua + gate_ua

* CHECKS
* A copy that no longer matches the top, or a supply that returns current, stops the run before any figure
* is printed. The bench prints the supply as it is, so a negative figure would otherwise pass.
let blocks_gap_ua = abs(blocks_ua - supply_ua)
if blocks_gap_ua > 0.01*supply_ua + 0.01
  echo "the metered copy draws $&blocks_ua uA against $&supply_ua uA for the top, so it no longer matches montail"
  quit 1
end
if supply_ua < 0
  echo "the supply returns $&supply_ua uA with pd high"
  quit 1
end

print supply_ua supply_peak_ua
print bias_ua vco_ua amp_ua quad_ua conv_ua fb_ua pfd_ua cp_ua gate_ua blocks_gap_ua
.endc
.end
