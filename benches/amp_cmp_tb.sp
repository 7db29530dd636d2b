MONTAIL amplitude comparator threshold settling
.param amp={1.55*vdd/1.8}
.options method=trap

vdd vdd 0 {vdd}

* BIAS
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias
rib_vco vdd ib_vco 8k
rib_cp vdd ib_cp 40k
rib_cml ib_cml 0 7k

* TANK STAND-IN
* The running tank's common mode is 0.79 V, not vdd/2.
btankp tankp_drive 0 v = 0.79 + {amp / 2} * sin(2 * pi * 3.2e9 * time)
btankn tankn_drive 0 v = 0.79 - {amp / 2} * sin(2 * pi * 3.2e9 * time)
rtankp tankp_drive inp 50
rtankn tankn_drive inn 50

* STROBE AND LEVELS
* Every level bit rises at 20 ns, from code 0 to code 127, the longest move of the threshold.
vstrobe strobe_drive 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
rstrobe strobe_drive strobe 50
vlevel level_drive 0 pwl(0 0 20n 0 20.1n {vdd})
rlevel0 level_drive level0 1k
rlevel1 level_drive level1 1k
rlevel2 level_drive level2 1k
rlevel3 level_drive level3 1k
rlevel4 level_drive level4 1k
rlevel5 level_drive level5 1k
rlevel6 level_drive level6 1k

* COMPARATOR AND LOAD
xcmp vdd 0 inp inn ib_cmp strobe level0 level1 level2 level3 level4 level5 level6 ok amp_cmp
xload_ok ok 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

.control
set num_threads=1
tran 6.25p 245n 0 6.25p

* THRESHOLD BEFORE EACH STROBE
* The threshold is judged just before each strobe, because each evaluation kicks it by a few mV and it
* recovers between strobes. Settled means within a quarter of a fine step (0.47 mV) of the last sample
* from then on.
linearize v(xcmp.threshold)
let threshold = v(xcmp.threshold)
let final = threshold[floor(234.9n / 6.25p)]
let last_out = 14.9n
let k = 2
while k < 24
  let tk = 4.9n + 10n * k
  let sample = threshold[floor(tk / 6.25p)]
  if abs(sample - final) > 0.47m
    let last_out = tk
  end
  let k = k + 1
end
let settle_ns = (last_out + 10n - 20n) * 1e9
print settle_ns
let threshold_v = final
print threshold_v
.endc

.end
