MONTAIL drawn quadrature divider: I to Q skew at its outputs, loaded by the four converters
.include ../spice/bias.spice
.include ../spice/quad_div.spice
.include ../spice/cml2cmos.spice
.include ../spice/tspc_div16.spice
.include ../spice/tspc_load.spice
.include ../spice/gated_buf.spice

.param vdd=1.8
.param fin=3.2g
.param vcm=0.79
.param vpk=0.6

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vmdiv vdd vdd_div 0
vpd pd_source 0 0
rpd pd_source pd 1k
ven en_source 0 0
ren en_source en 1k

* TANK DRIVE
* The tank's common mode and swing as in the quad deck, each side through 50 ohm.
vtankp tankp 0 sin({vcm} {vpk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {vpk} {fin} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

* BIAS
xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias
rib_vco vdd ib_vco 10k
rib_cp vdd ib_cp 35k
rib_cmp ib_cmp 0 30k

* DIVIDER AND ITS LOADS
* The converters carry their own next stages, so their input capacitance is the one the divider sees in the PLL.
* The gated buffers are disabled; their clock inputs still load the converters.
xdiv vdd_div 0 inp inn ib_cml ip in qp qn quad_div
xconv0 vdd 0 pd ip in ck0_raw cml2cmos
xconv90 vdd 0 pd qp qn ck90_raw cml2cmos
xconv180 vdd 0 pd in ip ck180_raw cml2cmos
xconv270 vdd 0 pd qn qp ck270_raw cml2cmos
xfb vdd 0 pd ck0_raw fb_clk tspc_div16
xload90 vdd 0 ck90_raw tspc_load
xload180 vdd 0 ck180_raw tspc_load
xload270 vdd 0 ck270_raw tspc_load
xgate0 vdd 0 pd ck0_raw en ck0 gated_buf
xgate90 vdd 0 pd ck90_raw en ck90 gated_buf
xgate180 vdd 0 pd ck180_raw en ck180 gated_buf
xgate270 vdd 0 pd ck270_raw en ck270 gated_buf

* START
* A perfectly balanced divider sits on its metastable point, so the I latch starts 20 mV off balance.
.ic v(ip)=1.56 v(in)=1.54 v(qp)=1.55 v(qn)=1.55

* The run covers 4 ns of converter bias settling and then two and a half output cycles, at 50 steps an input cycle,
* so that a run at another input frequency (signoff sim --at fin=...) sees as many cycles.
.csparam tstep={1/(50*fin)}
.csparam tstop={4n+5/fin}

.options method=trap
.options klu
.option gmin=1e-11
.control
set num_threads=1

* Skew and delay after 4 ns
tran $&tstep $&tstop
wrdata quaddiv.data v(ip)-v(in) v(qp)-v(qn) v(inp)-v(inn)
meas tran div_current avg i(vmdiv) from=4n to=$&tstop
let idd_div_ma = 1e3*div_current
print idd_div_ma
.endc
.end
