.subckt quad_div vdd vss inp inn ib_cml ip in qp qn

* TAIL MIRROR
xbias ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ diode near 0.76 V at 100 uA
* The tails run near 0.45 V against 0.76 V on the diode and lose 9% of their current, so the ratio is 11 rather than 10.
xtaili taili ib_cml vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.25 nf=44 ad=51.04 as=51.04 pd=377.52 ps=377.52 $ 11x diode, 1.0 mA average
xtailq tailq ib_cml vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.25 nf=44 ad=51.04 as=51.04 pd=377.52 ps=377.52 $ 11x diode, 1.0 mA average

* I LATCH, TRACKS WHILE INP IS HIGH
* The clock pair is low-Vt because the tank common mode is only vdd/2 and the tail needs 0.3 V at the clock crossing.
xclki tracki inp taili vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ low Vgs keeps the tail saturated, area for skew
xholdi holdi inn taili vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ matches track side
xti1 in qn tracki vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ steers fully within 0.3 V, area for skew
xti2 ip qp tracki vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ steers fully within 0.3 V, area for skew
xhi1 in ip holdi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ loop gain above 2 in hold
xhi2 ip in holdi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ loop gain above 2 in hold
xrip vdd ip vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm, 0.5 V at 1 mA, wide for matching
xrin vdd in vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm, 0.5 V at 1 mA, wide for matching

* Q LATCH, TRACKS WHILE INN IS HIGH
xclkq trackq inn tailq vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ same as I latch
xholdq holdq inp tailq vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ same as I latch
xtq1 qn ip trackq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as I latch
xtq2 qp in trackq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as I latch
xhq1 qn qp holdq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as I latch
xhq2 qp qn holdq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as I latch
xrqp vdd qp vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ same as I latch
xrqn vdd qn vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ same as I latch

.ends quad_div
