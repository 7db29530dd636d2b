.subckt montail vdd vss ref pd band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 cp_en vctrl_hold
+ amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6 amp_ok near fb_clk out_en
+ ck0 ck90 ck180 ck270 vctrl
* Stand-in for bring-up only: the oscillator and every divider are behavioural, the rest is transistors.

* BIAS, PFD, PUMP AND FILTER
xbias vdd vss pd ib_vco ib_cp ib_cml ib_cmp vmid bias
xpfd vdd vss ref fb_clk up upb dn dnb near pfd
xcp vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl charge_pump
xlf vctrl vss loop_filter

* OSCILLATOR PHASE IN CYCLES
* 3.6 GHz at band 0 and vmid, 25 MHz a band code, 55 MHz/V
.param f_top=3.6e9 f_step=25e6 kvco=55e6
bfreq code vss v = 'v(band0)/v(vdd) + 2*v(band1)/v(vdd) + 4*v(band2)/v(vdd) + 8*v(band3)/v(vdd) + 16*v(band4)/v(vdd)'
bfreq_ghz fghz vss v = '1e-9*(f_top - f_step*floor(v(code)+0.5) + kvco*(v(vctrl) - v(vdd)/2))'
aphase fghz phase integrate
.model integrate int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)

* TANK AND DIVIDED OUTPUTS
btankp tankp_src vss v = 'v(vdd)/2 + 0.6*sin(2*pi*v(phase))'
btankn tankn_src vss v = 'v(vdd)/2 - 0.6*sin(2*pi*v(phase))'
rtankp tankp_src tankp 1
rtankn tankn_src tankn 1
bfb fb_src vss v = 'v(vdd)/2*(1 + tanh(20*sin(2*pi*v(phase)/32)))'
rfb fb_src fb_clk 50
bck0 ck0 vss v = 'v(vdd)/2*(1 + tanh(20*sin(pi*v(phase))))'
bck90 ck90 vss v = 'v(vdd)/2*(1 + tanh(20*sin(pi*v(phase) - pi/2)))'
bck180 ck180 vss v = 'v(vdd)/2*(1 - tanh(20*sin(pi*v(phase))))'
bck270 ck270 vss v = 'v(vdd)/2*(1 - tanh(20*sin(pi*v(phase) - pi/2)))'
ramp_ok amp_ok vss 1meg
.ends montail
