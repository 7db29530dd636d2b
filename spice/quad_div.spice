.subckt quad_div vdd vss inp inn ib_cml ip in qp qn

* TAIL MIRROR
xbias ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ diode near 0.76 V at 100 uA
* The tails run near 0.45 V against 0.76 V on the diode and lose 9% of their current, so 1.4 mA a latch takes a ratio of 15.4 rather than 14.
xtaili taili ib_cml vss vss sky130_fd_pr__nfet_01v8 w=246.4 l=0.25 nf=44 ad=71.456 as=71.456 pd=518.32 ps=518.32 $ 15.4x diode, 1.4 mA average
xtailq tailq ib_cml vss vss sky130_fd_pr__nfet_01v8 w=246.4 l=0.25 nf=44 ad=71.456 as=71.456 pd=518.32 ps=518.32 $ 15.4x diode, 1.4 mA average

* I LATCH, TRACKS WHILE INP IS HIGH
* The clock pair is low-Vt because the tank common mode is only vdd/2 and the tail needs 0.3 V at the clock crossing.
xclki tracki inp taili vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ low Vgs keeps the tail saturated, area for skew
xholdi holdi inn taili vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ matches track side
xti1 in qn tracki vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ scaled with the tail, steers fully within 0.3 V
xti2 ip qp tracki vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ scaled with the tail, steers fully within 0.3 V
xhi1 in ip holdi vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ scaled with the tail, loop gain above 2 in hold
xhi2 ip in holdi vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ scaled with the tail, loop gain above 2 in hold
xrip vdd ip vss sky130_fd_pr__res_high_po w=5.73 l=5.38 $ 357 ohm, 0.5 V at 1.4 mA, wide for matching
xrin vdd in vss sky130_fd_pr__res_high_po w=5.73 l=5.38 $ 357 ohm, 0.5 V at 1.4 mA, wide for matching

* Q LATCH, TRACKS WHILE INN IS HIGH
xclkq trackq inn tailq vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ same as I latch
xholdq holdq inp tailq vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ same as I latch
xtq1 qn ip trackq vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ same as I latch
xtq2 qp in trackq vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ same as I latch
xhq1 qn qp holdq vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ same as I latch
xhq2 qp qn holdq vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=4 ad=6.496 as=6.496 pd=47.12 ps=47.12 $ same as I latch
xrqp vdd qp vss sky130_fd_pr__res_high_po w=5.73 l=5.38 $ same as I latch
xrqn vdd qn vss sky130_fd_pr__res_high_po w=5.73 l=5.38 $ same as I latch

.ends quad_div
