MONTAIL amplitude comparator levels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/amp_cmp.spice
.param vdd=1.8
.param amp=1.35
.options method=trap

vdd vdd 0 {vdd}

* TANK
vtankp tankp 0 sin({vdd/2} {amp/2} 3.2g)
vtankn tankn 0 sin({vdd/2} {-amp/2} 3.2g)
rtankp tankp inp 50
rtankn tankn inn 50

* BIAS
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml ib_cmp vmid bias
vvco ib_vco 0 {vdd-0.8}
vcp ib_cp 0 {vdd-0.8}
vcml ib_cml 0 0.7

* STROBE AND LEVELS
* A new level is read at the sixteenth strobe after it is set, as the
* calibration sequence does.
vstrobe strobesrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rstrobe strobesrc strobe 50
vlevel0 level0src 0 pwl(0 0 100n 0 100.1n {vdd} 260n {vdd} 260.1n 0 420n 0 420.1n {vdd})
vlevel1 level1src 0 pwl(0 0 260n 0 260.1n {vdd})
rlevel0 level0src level0 1k
rlevel1 level1src level1 1k

* COMPARATOR
xcmp vdd 0 inp inn ib_cmp strobe level0 level1 ok amp_cmp
cpin ok 0 20f

.control
set num_threads=1
* decision_ns stays negative if no ok edge is seen
let decision = -1
foreach pct 50 65 80 95 110
  let a = 1.35*$pct/100
  alterparam amp = $&a
  reset
  tran 5p 580n 0 6.25p
  let vhalf = v(vdd)[0]/2
  foreach level 0 1 2 3
    let tread = 99n + 160n*$level
    meas tran okv find v(ok) at=$&tread
    let bit = 0
    if okv > vhalf
      let bit = 1
    end
    echo ok_level{$level}_amp{$pct} = $&bit

*   worst delay from a strobe edge to an ok edge
    if $level > 0
      if bit <> lastbit
        let tfrom = tread - 160n
        meas tran tok when v(ok)=$&vhalf cross=1 td=$&tfrom
        let tedge = 5n + 10n*floor((tok - 5n)/10n)
        if tok - tedge > decision
          let decision = tok - tedge
        end
      end
    end
    let lastbit = bit
  end
end
let decision_ns = decision*1e9
print decision_ns
.endc

.end
