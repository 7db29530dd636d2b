montail vco testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil_main.spice
.include ../spice/coil_tail.spice
.include ../spice/vco_core.spice
.include ../spice/vco_bank.spice
.include ../spice/vco_varactor.spice
.include ../spice/tail_bank_n.spice
.include ../spice/tail_bank_p.spice
.include ../spice/vco.spice

.param vdd=1.8 vctrl=0.9 band=16 tail=4 fallback=0
.param bit0='band-2*floor(band/2)' bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)' bit3='floor(band/8)-2*floor(band/16)'
.param bit4='floor(band/16)-2*floor(band/32)'
.param tbit0='tail-2*floor(tail/2)' tbit1='floor(tail/2)-2*floor(tail/4)'
.param tbit2='floor(tail/4)-2*floor(tail/8)'

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}

* BIAS
* The bias block sinks 100 uA from the VCO's diode.
ibias ib_vco 0 100u

* CONTROL CODES
vband0 band0s 0 {vdd*bit0}
vband1 band1s 0 {vdd*bit1}
vband2 band2s 0 {vdd*bit2}
vband3 band3s 0 {vdd*bit3}
vband4 band4s 0 {vdd*bit4}
vtail0 tail0s 0 {vdd*tbit0}
vtail1 tail1s 0 {vdd*tbit1}
vtail2 tail2s 0 {vdd*tbit2}
vfallback fallbacks 0 {vdd*fallback}
rband0 band0s band0 1k
rband1 band1s band1 1k
rband2 band2s band2 1k
rband3 band3s band3 1k
rband4 band4s band4 1k
rtail0 tail0s tail0 1k
rtail1 tail1s tail1 1k
rtail2 tail2s tail2 1k
rfallback fallbacks fallback 1k

* DEVICE UNDER TEST
xvco vdd 0 vctrl ib_vco band0 band1 band2 band3 band4 tail0 tail1 tail2 fallback outp outn vco

* TANK LOAD
* Divider clock pairs (two nfet gates per side, channel held at the CML tail level),
* amplitude comparator input and the wire to both.
vcmltail cmltail 0 0.3
xclkp1 cmltail outp cmltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xclkp2 cmltail outp cmltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xclkn1 cmltail outn cmltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xclkn2 cmltail outn cmltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdetp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdetn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwirep outp 0 10f
cwiren outn 0 10f

* START-UP KICK
.ic v(outp)=1.0 v(outn)=0.6

.tran 6.25p 40n 0 6.25p

.control
set num_threads=1
option method=trap
run

let vdiff = v(outp)-v(outn)
meas tran tstart when vdiff=0 rise=1 td=30n
meas tran tstop when vdiff=0 rise=26 td=30n
let freq_ghz = 25/(tstop-tstart)/1e9
meas tran amp_pos max vdiff from=30n to=40n
meas tran amp_neg min vdiff from=30n to=40n
let amp_v = (amp_pos-amp_neg)/2
meas tran cm_avg avg v(outp) from=30n to=40n
meas tran idd_avg avg i(vdd) from=30n to=40n
let idd_ma = -idd_avg*1e3

* STRESS
* Worst terminal pairs of the core, tail source, bank switch and varactor slices;
* s9 stands for the full supply across every switch gate that is on.
let hi = (v(outp)+v(outn)+abs(vdiff))/2
let lo = (v(outp)+v(outn)-abs(vdiff))/2
let s1 = abs(vdiff)
let s2 = hi-v(xvco.ns)
let s3 = v(xvco.ps)-lo
let s4 = v(vdd)-v(xvco.vt)
let s5 = v(xvco.ps)
let s6 = v(xvco.xbank.dp4)-v(xvco.xbank.on4)
let s7 = abs(v(xvco.xvar.gp2)-v(vctrl))
let s8 = v(xvco.xvar.gp2)
let s9 = v(vdd)
let s10 = abs(v(xvco.xvar.gp0)-v(vctrl))
meas tran st1 max s1 from=30n to=40n
meas tran st2 max s2 from=30n to=40n
meas tran st3 max s3 from=30n to=40n
meas tran st4 max s4 from=30n to=40n
meas tran st5 max s5 from=30n to=40n
meas tran st6 max s6 from=30n to=40n
meas tran st7 max s7 from=30n to=40n
meas tran st8 max s8 from=30n to=40n
meas tran st9 max s9 from=30n to=40n
meas tran st10 max s10 from=30n to=40n
compose stall values $&st1 $&st2 $&st3 $&st4 $&st5 $&st6 $&st7 $&st8 $&st9 $&st10
let stress_v = vecmax(stall)
meas tran ns_min min v(xvco.ns) from=30n to=40n
meas tran ns_max max v(xvco.ns) from=30n to=40n
meas tran ps_min min v(xvco.ps) from=30n to=40n
meas tran ps_max max v(xvco.ps) from=30n to=40n
meas tran vt_avg avg v(xvco.vt) from=30n to=40n

print freq_ghz amp_v stress_v cm_avg idd_ma
.endc
.end
