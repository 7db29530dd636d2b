coil quality factor at resonance

.include ../spice/coil_main.spice
.include ../spice/coil_tail.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* MAIN COIL, DIFFERENTIAL, TUNED TO 3.2 GHZ
* The resonating capacitors are ideal so that the coil alone sets the bandwidth.
xmain ma mb 0 coil_main
cmain ma mb 1.2168p
imain ma mb dc 0 ac 1

* TAIL COIL, ONE END GROUNDED, TUNED TO 6.4 GHZ
xtail ta 0 0 coil_tail
ctail ta 0 1.0207p
itail ta 0 dc 0 ac 1

.control
set num_threads=1

ac lin 4001 2.6g 3.8g
let zmain = mag(v(ma)-v(mb))
meas ac zmain_peak max zmain
let zmain_edge = zmain_peak/sqrt(2)
meas ac fl when zmain=zmain_edge rise=1
meas ac fh when zmain=zmain_edge fall=1
let f0_main_ghz = sqrt(fl*fh)/1e9
let q_main = sqrt(fl*fh)/(fh-fl)
print f0_main_ghz q_main

ac lin 4001 5.2g 7.6g
let ztail = mag(v(ta))
meas ac ztail_peak max ztail
let ztail_edge = ztail_peak/sqrt(2)
meas ac fl when ztail=ztail_edge rise=1
meas ac fh when ztail=ztail_edge fall=1
let f0_tail_ghz = sqrt(fl*fh)/1e9
let q_tail = sqrt(fl*fh)/(fh-fl)
print f0_tail_ghz q_tail
.endc
.end
