montail vco testbench, one operating point with the real tank loads

.include spice/coil_main.spice
.include spice/coil_tail.spice
.include spice/vco.spice

.param vctrl='vdd/2' band=9 tail=3 cur=7 fallback=0
.param bit0='band-2*floor(band/2)' bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)' bit3='floor(band/8)-2*floor(band/16)'
.param bit4='floor(band/16)-2*floor(band/32)'
.param tbit0='tail-2*floor(tail/2)' tbit1='floor(tail/2)-2*floor(tail/4)'
.param tbit2='floor(tail/4)-2*floor(tail/8)'
.param cbit0='cur-2*floor(cur/2)' cbit1='floor(cur/2)-2*floor(cur/4)'
.param cbit2='floor(cur/4)-2*floor(cur/8)'

vdd vdd 0 {vdd}
vvctrl vctrl_drive 0 {vctrl}
rvctrl vctrl_drive vctrl 1k

* CONTROL CODES
vband0 band0s 0 {vdd*bit0}
vband1 band1s 0 {vdd*bit1}
vband2 band2s 0 {vdd*bit2}
vband3 band3s 0 {vdd*bit3}
vband4 band4s 0 {vdd*bit4}
vtail0 tail0s 0 {vdd*tbit0}
vtail1 tail1s 0 {vdd*tbit1}
vtail2 tail2s 0 {vdd*tbit2}
vcur0 cur0s 0 {vdd*cbit0}
vcur1 cur1s 0 {vdd*cbit1}
vcur2 cur2s 0 {vdd*cbit2}
vfallback fallbacks 0 {vdd*fallback}
vstatic statics 0 0
rband0 band0s band0 1k
rband1 band1s band1 1k
rband2 band2s band2 1k
rband3 band3s band3 1k
rband4 band4s band4 1k
rtail0 tail0s tail0 1k
rtail1 tail1s tail1 1k
rtail2 tail2s tail2 1k
rcur0 cur0s cur0 1k
rcur1 cur1s cur1 1k
rcur2 cur2s cur2 1k
rfallback fallbacks fallback 1k
rpd statics pd 1k
rstrobe statics amp_strobe 1k
rlevel statics amp_level 1k

* DEVICE UNDER TEST AND ITS LOADS
xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias
xvco vdd 0 pd vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback cur0 cur1 cur2 tankp tankn vco
xamp vdd 0 tankp tankn ib_cmp amp_strobe amp_level amp_level amp_level amp_level amp_level amp_level amp_level amp_ok amp_cmp
xquad vdd 0 tankp tankn ib_cml ip in qp qn quad_div
xconv0 vdd 0 pd ip in ck0 cml2cmos
xconv90 vdd 0 pd qp qn ck90 cml2cmos
xconv180 vdd 0 pd in ip ck180 cml2cmos
xconv270 vdd 0 pd qn qp ck270 cml2cmos
* The pump's mirror is absent here, so a resistor stands in for its diode.
rib_cp vdd ib_cp 35k
xload0 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xload90 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xload180 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xload270 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

* KICK
* A kick of more than about 0.3 V stalls the first steps under HSPICE compatibility mode.
.ic v(tankp)={vdd/2+0.25} v(tankn)={vdd/2-0.25} v(ip)={vdd-0.23} v(in)={vdd-0.25}

.options klu

.control
set num_threads=1
option method=trap
tran 3.125p 20n 0 6.25p

let vdiff = v(tankp)-v(tankn)
meas tran tstart when vdiff=0 rise=1 td=12n
meas tran tstop when vdiff=0 rise=21 td=12n
let freq_ghz = 20/(tstop-tstart)/1e9
meas tran amp_pos max vdiff from=12n to=20n
meas tran amp_neg min vdiff from=12n to=20n
let amp_v = (amp_pos-amp_neg)/2
meas tran cm_v avg v(tankp) from=12n to=20n
meas tran vt_v avg v(xvco.vt) from=12n to=20n
meas tran idd_avg avg i(vdd) from=12n to=20n
let idd_ma = -idd_avg*1e3
print freq_ghz amp_v cm_v vt_v idd_ma
.endc
.end
