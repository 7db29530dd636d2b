* CML CLOCK
* The quadrature divider's I output at 1.6 GHz: 0.5 V differential below vdd, from its 357 Ohm loads.
.subckt bench_cml_clock vdd vss p n
vp p_source vss sin({vdd-0.25} 0.25 1.6g 0 0 0)
vn n_source vss sin({vdd-0.25} 0.25 1.6g 0 0 180)
rp p_source p 357
rn n_source n 357
.ends bench_cml_clock

* IDLE PFD
* up and dn low, as between the reset pulses in lock
.subckt bench_idle_pfd vdd vss up upb dn dnb
vup up_source vss 0
vupb upb_source vss {vdd}
vdn dn_source vss 0
vdnb dnb_source vss {vdd}
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
.ends bench_idle_pfd

