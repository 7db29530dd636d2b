MONTAIL quadrature divider and converters with their next stages, over the input frequency range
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
.param en_level={vdd}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vmconv vdd vdd_conv 0
vpd pd_source 0 0
rpd pd_source pd 1k
ven en_source 0 {en_level}
ren en_source en 1k

* TANK DRIVE
* The tank sits at 0.77 to 0.81 V of common mode with 1.19 V differential, and each side drives the divider
* through 50 ohm.
vtankp tankp 0 sin({vcm} {vpk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {vpk} {fin} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

* BIAS
* The bias block sets the divider's tail, so its current follows the corner. The resistors stand in for the
* diodes of the VCO, pump and comparator.
xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias
rib_vco vdd ib_vco 10k
rib_cp vdd ib_cp 35k
rib_cmp ib_cmp 0 30k

* DIVIDER AND CONVERTERS
xdiv vdd 0 inp inn ib_cml ip in qp qn quad_div
xconv0 vdd_conv 0 pd ip in ck0_raw cml2cmos
xconv90 vdd_conv 0 pd qp qn ck90_raw cml2cmos
xconv180 vdd_conv 0 pd in ip ck180_raw cml2cmos
xconv270 vdd_conv 0 pd qn qp ck270_raw cml2cmos

* NEXT STAGES
xfb vdd 0 pd ck0_raw fb_clk tspc_div16
xload90 vdd 0 ck90_raw tspc_load
xload180 vdd 0 ck180_raw tspc_load
xload270 vdd 0 ck270_raw tspc_load
xload_fb fb_clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xgate0 vdd 0 pd ck0_raw en ck0 gated_buf
xgate90 vdd 0 pd ck90_raw en ck90 gated_buf
xgate180 vdd 0 pd ck180_raw en ck180 gated_buf
xgate270 vdd 0 pd ck270_raw en ck270 gated_buf
xload_ck0 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck90 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck180 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xload_ck270 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* START
* A perfectly balanced divider sits on its metastable point, so the I latch starts 20 mV off balance.
.ic v(ip)=1.56 v(in)=1.54 v(qp)=1.55 v(qn)=1.55

.options method=trap
.options klu
* Ten times the default gmin holds the TSPC divider's dynamic nodes in the operating point, which otherwise
* needs gmin stepping at ff with KLU.
.option gmin=1e-11
.csparam mismatch_sample={MC_MM_SWITCH}
.control
set num_threads=1

* model/measure.py reads the three waveform files in the post step.

* 3.2 GHZ
* Skew, duty and current over two output cycles, after 4 ns of converter bias settling. 50 steps a cycle.
tran 6.25p 5.5n
wrdata quad_main.data v(ck0_raw) v(ck90_raw) v(ck180_raw) v(ck270_raw) v(ip)-v(in) v(qp)-v(qn)
+ v(ck0) v(ck90) v(ck180) v(ck270)
meas tran conv_current avg i(vmconv) from=4n to=5.5n
let idd_conv_ma = 1e3*conv_current
print idd_conv_ma

* RANGE
* The ends of the tested range, read after 1.25 ns. Division only needs to be seen, so these runs are shorter,
* and the gated outputs are disabled to save CPU time. Their clock inputs still load the converters.
* The range rows are judged without mismatch, so a mismatch sample (the kit's MC_MM_SWITCH set) skips these
* runs, and the post step reads them only when no seed is given.
if mismatch_sample = 0
  alterparam fin=2.4g
  alterparam en_level=0
  reset
  tran 8.33p 3n
  wrdata quad_low.data v(ck0_raw) v(ck90_raw) v(ck180_raw) v(ck270_raw)

  alterparam fin=4.2g
  reset
  tran 4.76p 3n
  wrdata quad_high.data v(ck0_raw) v(ck90_raw) v(ck180_raw) v(ck270_raw)
end
.endc
.end
