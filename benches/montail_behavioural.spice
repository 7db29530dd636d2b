.subckt montail vdd vss ref pd band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 cp_en vctrl_hold
+ amp_strobe amp_level0 amp_level1 amp_level2 amp_level3 amp_level4 amp_level5 amp_level6 amp_ok near fb_clk out_en
+ ck0 ck90 ck180 ck270 vctrl
+ params: f_lock=3.2e9 v_lock=0.9 kvco=55e6 band_lock=12 band_step=27e6 var_c=0.7p var_cmim=1p var_r=30k div_delay=300p
+ fb_sharpness=27
* Stand-in for the settling run: the oscillator and every divider are behavioural, fitted to the corner's
* transistor runs, and the rest is transistors.

* BIAS, PFD, PUMP AND FILTER
xbias vdd vss pd ib_vco ib_cp ib_cml ib_cmp vmid bias
xpfd vdd vss pd cp_en ref fb_clk up upb dn dnb near pfd
xcp vdd vss up upb dn dnb cp_en vctrl_hold vmid ib_cp vctrl charge_pump
xlf vctrl vss loop_filter

* OSCILLATOR PHASE IN CYCLES
bcode code vss v = 'v(band0)/v(vdd) + 2*v(band1)/v(vdd) + 4*v(band2)/v(vdd) + 8*v(band3)/v(vdd) + 16*v(band4)/v(vdd)'
bfreq fghz vss v = '1e-9*(f_lock - band_step*(floor(v(code) + 0.5) - band_lock) + kvco*(v(vctrl) - v(gate) - v_lock))'
aphase fghz phase integrate
.model integrate int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)

* VARACTORS
* One slice with a resistor-fed gate, fitted to the AC load of the oscillator and pump on vctrl. The gate's
* slow bias puts a lag into the tuning inside the loop band, so the oscillator follows vctrl less the gate.
cvar vctrl gate {var_c}
cmim gate vss {var_cmim}
rgate gate vss {var_r}

* FEEDBACK DIVIDER
* fb_sharpness sets the 10 to 90% edge of the transistor divider's output.
bfb fb_src vss v = 'v(vdd)/2*(1 + tanh(fb_sharpness*sin(2*pi*(v(phase) - div_delay*f_lock)/32)))'
rfb fb_src fb_clk 50

* OUTPUTS
* The gated outputs are held low, which is what the transistor gates give while out_en is low.
rck0 ck0 vss 1k
rck90 ck90 vss 1k
rck180 ck180 vss 1k
rck270 ck270 vss 1k
ramp_ok amp_ok vss 1meg
.ends montail
