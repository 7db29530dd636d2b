.subckt montail vdd vss ref pd band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 cp_en vctrl_hold
+ amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6 amp_ok near fb_clk out_en
+ ck0 ck90 ck180 ck270 vctrl

* BIAS
xbias vdd vss pd ib_vco ib_cp ib_cml ib_cmp vmid bias

* OSCILLATOR
xvco vdd vss pd vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 tankp tankn vco
xamp vdd vss tankp tankn ib_cmp amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6
+ amp_ok amp_cmp

* QUADRATURE DIVIDER AND CONVERTERS
xquad vdd vss tankp tankn ib_cml ip in qp qn quad_div
xconv0 vdd vss pd ip in ck0_raw cml2cmos
xconv90 vdd vss pd qp qn ck90_raw cml2cmos
xconv180 vdd vss pd in ip ck180_raw cml2cmos
xconv270 vdd vss pd qn qp ck270_raw cml2cmos

* FEEDBACK
xfb vdd vss pd ck0_raw fb_clk tspc_div16
xload90 vdd vss ck90_raw tspc_load
xload180 vdd vss ck180_raw tspc_load
xload270 vdd vss ck270_raw tspc_load
xpfd vdd vss pd cp_en ref fb_clk up upb dn dnb near pfd
xcp vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl charge_pump
xlf vctrl vss loop_filter

* GATED OUTPUTS
xgate0 vdd vss pd ck0_raw out_en ck0 gated_buf
xgate90 vdd vss pd ck90_raw out_en ck90 gated_buf
xgate180 vdd vss pd ck180_raw out_en ck180 gated_buf
xgate270 vdd vss pd ck270_raw out_en ck270 gated_buf
.ends montail
