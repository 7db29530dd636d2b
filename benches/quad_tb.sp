MONTAIL quadrature divider with four CML-to-CMOS converters
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/quad_div.spice
.include ../spice/cml2cmos.spice

.param vdd=1.8
.param fin=3.2g
.param vcm={vdd/2}
.param vpk=0.67
.param tsettle=4n
.param tstop={tsettle+10/fin}
.options method=trap

* SUPPLY, WITH AMMETERS PER BLOCK
vdd vdd 0 {vdd}
vmdiv vdd vdd_div 0
vmconv vdd vdd_conv 0

* TANK DRIVE AND BIAS
vtankp tankp 0 sin({vcm} {vpk} {fin} 0 0 0)
vtankn tankn 0 sin({vcm} {vpk} {fin} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50
iref vdd ib_cml 100u

* DIVIDER AND CONVERTERS
xdiv vdd_div 0 inp inn ib_cml ip in qp qn quad_div
xck0 vdd_conv 0 ip in ck0 cml2cmos
xck180 vdd_conv 0 in ip ck180 cml2cmos
xck90 vdd_conv 0 qp qn ck90 cml2cmos
xck270 vdd_conv 0 qn qp ck270 cml2cmos
cl0 ck0 0 15f
cl180 ck180 0 15f
cl90 ck90 0 15f
cl270 ck270 0 15f

* A perfectly balanced start sits on the metastable point, so I starts slightly unbalanced.
.ic v(ip)=1.56 v(in)=1.54 v(qp)=1.55 v(qn)=1.55
.tran {1/(50*fin)} {tstop}

* EDGES AFTER SETTLING
* The first edge after tsettle is skipped because an edge that straddles td is interpolated badly.
.meas tran t0a when v(ck0)={vdd/2} rise=2 td={tsettle}
.meas tran t0b when v(ck0)={vdd/2} rise=4 td={tsettle}
.meas tran tf0a when v(ck0)={vdd/2} fall=2 td={tsettle}
.meas tran tf0b when v(ck0)={vdd/2} fall=3 td={tsettle}
.meas tran t90a when v(ck90)={vdd/2} rise=2 td={tsettle}
.meas tran t90b when v(ck90)={vdd/2} rise=3 td={tsettle}
.meas tran ci0 when v(ip)=v(in) rise=2 td={tsettle}
.meas tran ci90a when v(qp)=v(qn) rise=2 td={tsettle}
.meas tran ci90b when v(qp)=v(qn) rise=3 td={tsettle}
.meas tran idiv avg i(vmdiv) from={tsettle} to={tstop}
.meas tran iconv avg i(vmconv) from={tsettle} to={tstop}

* FIGURES
.meas tran period param='(t0b-t0a)/2'
.meas tran fout_ghz param='1e-9/period'
.meas tran div_ratio param='fin*period'
.meas tran skew_ps param='1e12*((t90a < t0a ? t90b : t90a) - t0a - period/4)'
.meas tran skew_cml_ps param='1e12*((ci90a < ci0 ? ci90b : ci90a) - ci0 - period/4)'
.meas tran duty_pct param='100*((tf0a < t0a ? tf0b : tf0a) - t0a)/period'
.meas tran idd_div_ma param='1e3*idiv'
.meas tran idd_conv_ma param='1e3*iconv'
.meas tran idd_ma param='1e3*(idiv+iconv)'

.control
set num_threads=1
.endc
.end
