.subckt amp_cmp vdd vss inp inn ib_cmp strobe level0 level1 ok

* BIAS
xbdiode ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA in, 5 uA a finger
xbpeak peak ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA detector
xbreplica replica ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=21 l=3 nf=3 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ 5 uA replica plus 10 uA of string
xbstring pbias ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA for the string
xbpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ lvt for headroom
xbpsource tap3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 10 uA down the string
cwbias ib_cmp vss 5f $ estimated wire load

* COMMON MODE
xrcmp inp common vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, about 4 fF on the tank
xrcmn inn common vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, about 4 fF on the tank
xccommon common vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, filters the 2f ripple
cwinp inp vss 5f $ estimated wire load
cwinn inn vss 5f $ estimated wire load

* PEAK DETECTOR
xdp vdd inp peak vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the tank
xdn vdd inn peak vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the tank
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF hold, 3 mV ripple
cwpeak peak vss 2f $ estimated wire load

* REPLICA AND THRESHOLD STRING
* The string hangs on the replica source, so every tap sits a fixed I*R above
* the detector output at zero amplitude. Segment lengths are trimmed in
* simulation for 60, 75, 87 and 100% of 1.35 V differential peak.
xrp vdd common replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdp
xrn vdd common replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdn
xcreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ copy of the hold cap
xs0 replica tap0 vss sky130_fd_pr__res_high_po w=1 l=79 $ 26.1 kOhm, level 0
xs1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1 l=23.7 $ 8.1 kOhm, level 1 step
xs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=18.75 $ 6.5 kOhm, level 2 step
xs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=20.8 $ 7.2 kOhm, level 3 step
cwreplica replica vss 2f $ estimated wire load
cwtap3 tap3 vss 2f $ estimated wire load

* LEVEL DECODE
xil0p level0_b level0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil0n level0_b level0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xil1p level1_b level1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum inverter
xil1n level1_b level1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum inverter
xs0pa s0m level1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs0pb sel0 level0 s0m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs0na sel0 level1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs0nb sel0 level0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs1pa s1m level1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs1pb sel1 level0_b s1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs1na sel1 level1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs1nb sel1 level0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs2pa s2m level1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs2pb sel2 level0 s2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs2na sel2 level1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs2nb sel2 level0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs3pa s3m level1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs3pb sel3 level0_b s3m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, static
xs3na sel3 level1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xs3nb sel3 level0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, static
xi0p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum inverter
xi0n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum inverter
xi1p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum inverter
xi1n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum inverter
xi2p sel2_b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum inverter
xi2n sel2_b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum inverter
xi3p sel3_b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum inverter
xi3n sel3_b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum inverter

* THRESHOLD SELECT
xt0n tap0 sel0 threshold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt0p tap0 sel0_b threshold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt1n tap1 sel1 threshold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt1p tap1 sel1_b threshold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt2n tap2 sel2 threshold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt2p tap2 sel2_b threshold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt3n tap3 sel3 threshold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xt3p tap3 sel3_b threshold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance at 1.71 V
xcthreshold threshold vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches the hold cap, so kickback is common mode
cwthreshold threshold vss 5f $ estimated wire load

* STROBE BUFFER
xsb1p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
xsb1n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage
xsb2p strobe_buf strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xsb2n strobe_buf strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
xsb3p evaluate_b strobe_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four resets
xsb3n evaluate_b strobe_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four resets
cwevaluate evaluate_b vss 5f $ estimated wire load

* STRONGARM
* A pfet input pair takes the low common mode of the detector (0.3 to 0.8 V)
* with full overdrive at 1.71 V.
xtail tail evaluate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast evaluate
xinp dp peak tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for overdrive, minimum length
xinn dn threshold tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for overdrive, minimum length
xregp1 pass fail dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xregp2 fail pass dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair
xregn1 pass fail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
xregn2 fail pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
xrst1 pass evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset low while strobe is low
xrst2 fail evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset low while strobe is low
xrst3 dp evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset low while strobe is low
xrst4 dn evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset low while strobe is low
cwpass pass vss 2f $ estimated wire load
cwfail fail vss 2f $ estimated wire load

* SR LATCH
xn1pa n1m fail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 series pair
xn1pb okq okq_b n1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 series pair
xn1na okq fail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, light load on the StrongARM
xn1nb okq okq_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2
xn2pa n2m pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 series pair
xn2pb okq_b okq n2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 series pair
xn2na okq_b pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2, light load on the StrongARM
xn2nb okq_b okq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2

* OUTPUT
xo1p ok_b okq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pin load off the latch
xo1n ok_b okq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the pin load off the latch
xo2p ok ok_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic pin
xo2n ok ok_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic pin
cwok ok vss 5f $ estimated wire load

.ends amp_cmp
