gated output buffer: narrowest output pulse over 16 enable phases
.include ../spice/gated_buf.spice
.include ../spice/cml2cmos.spice
.include ../spice/tspc_load.spice

.param vdd=1.8
.param period=625p
.param spacing={6*period+period/32}
.param first_toggle=20n

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* The clock comes from a converter fed like the divider's outputs (0.36 V differential peak at 1.55 V, through
* their 357 ohm loads). The converter has its own supply and pd, low throughout, so the clock is running at the
* release and i(vdd) is the buffer's alone.
vcmlp cml_sourcep 0 sin(1.55 0.18 {1/period} 0 0 0)
vcmln cml_sourcen 0 sin(1.55 0.18 {1/period} 0 0 180)
rcmlp cml_sourcep cmlp 357
rcmln cml_sourcen cmln 357
vconv_supply vdd_conv 0 {vdd}
vconv_pd conv_pd 0 0
xconv vdd_conv 0 conv_pd cmlp cmln clk cml2cmos
xclk_load vdd_conv 0 clk tspc_load

* POWER-DOWN
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_source pd 1k

* ENABLE
* Three sources in series, never high together. The first raises en while pd is
* still high and holds it 2 ns past the release of pd. The second toggles en every 6 1/32 clock periods, so the 16 rising
* and 16 falling edges each land at a different sixteenth of the period. The
* third holds en high at the end for the supply current.
ven_pd en_pd 0 pulse(0 {vdd} 2n 100p 100p 10n 1 1)
ven_phase en_phase en_pd pulse(0 {vdd} {first_toggle} 100p 100p {spacing-100p} {2*spacing} 16)
ven_hold en_source en_phase pulse(0 {vdd} 145n 100p 100p 1 1 1)
ren en_source en 1k

* DEVICE UNDER TEST
xdut vdd 0 pd clk en out gated_buf
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.option method=trap
.options klu
.control
set num_threads=1
tran 2p 165n 0 5p

* CROSSINGS OF OUT
* model/pulses.py reads this file and prints min_pulse_pct, edges and pd_edges.
wrdata gate.data v(out) v(clk)

* SYNCHRONISER UNDER PD
meas tran q1_peak max v(xdut.q1) from=2n to=10n
meas tran q2_peak max v(xdut.q2) from=2n to=10n
let sync_peak_v = max(q1_peak, q2_peak)

* SUPPLY CURRENT
meas tran idle_current avg i(vdd) from=16n to=19.5n
meas tran enabled_current avg i(vdd) from=150n to=165n
let idd_off_ma = -1e3*idle_current
let idd_ma = -1e3*enabled_current

print sync_peak_v idd_ma idd_off_ma
.endc
.end
