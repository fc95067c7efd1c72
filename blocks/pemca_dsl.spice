* PEMCA fine DC servo integrator

.subckt pemca_dsl VDD VSS VCM VBN FAST OUTP OUTN SP SN

* reference branch
Xref vbp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; one finger of the IBIAS diode, 1 uA
Xdiodebp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  ; 8 fingers of 4/8 at 125 nA, low VSG leaves the 2/20 finger saturated at ss_cold
Xfeedbn vbn1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiodebn vbn1 vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 8/4 in weak inversion, the finger of every NMOS source
Xsinkbl vbl vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Each load finger is two 2/20 devices in series for 0.2 V of overdrive at 62 nA. A single 1/20
* has the same ratio, but the kit's PCLM is near zero at W=1 and mismatch turns it negative.
Xdiodebl0 bl0 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiodebl1 vbl vbl bl0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiodebl2 bl2 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiodebl3 vbl vbl bl2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair and loads
* Large gate area for 1 mV of offset. Weak inversion leaves the tail 0.18 V at ss_cold.
Xinp drvn vgp tail VSS sky130_fd_pr__nfet_01v8 W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9  ; 768 um2 a side
Xinn drvp vgn tail VSS sky130_fd_pr__nfet_01v8 W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
Xtail tail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16  ; 375 nA, 125 nA of it returned by the CMFB
Xloadp0 lp0 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two series fingers a branch, 125 nA, 160 um2 a side
Xloadp1 drvp vbl lp0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadp2 lp2 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadp3 drvp vbl lp2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadn0 ln0 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadn1 drvn vbl ln0 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadn2 ln2 vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadn3 drvn vbl ln2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* Plain common-source stages, so the outputs swing to within 0.15 V of the rails.
Xdrvp SP drvp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; 500 nA, gm five times the pair's
Xdrvn SN drvn VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsinkp SP vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; 500 nA, 4 source fingers
Xsinkn SN vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Miller compensation with a zero-setting NMOS
Xzerop drvp VDD zp VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 200 kohm, its VGS follows the driver's VSG
Xzeron drvn VDD zn VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcp0 zp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 5.5 pF, crossover near 80 kHz with 76 degrees
XCcp1 zp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp2 zp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn0 zn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn1 zn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn2 zn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output reservoir
* Each chopper edge of the third quad shares Cdsl's charge with the output at once, and C_int
* carries that step onto the summing node. 9 pF to VSS keeps the step near 40 mV, inside the
* pair's linear range, so the summing node settles back without a net charge through R_int.
XClp0 SP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XClp1 SP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XClp2 SP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XClp3 SP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XClp4 SP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCln0 SN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCln1 SN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCln2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCln3 SN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCln4 SN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output common-mode sense
* Equal poly resistors and MIM pairs from both outputs, so the sense node is the true average at every
* frequency and holds its DC. Anti-parallel diode strings held it first, but they pass only picoamps near
* zero bias, and a wrong charge on the MIM pair stayed for tens of milliseconds at ss_cold.
XCsp cms SP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsp1 cms SP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsn cms SN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsn1 cms SN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRsp SP cms VSS sky130_fd_pr__res_high_po w=0.35 l=4300  ; about 4 Mohm, 140 nA at a full swing, which the drivers and sinks carry
XRsn SN cms VSS sky130_fd_pr__res_high_po w=0.35 l=4300

* CMFB
* A high common mode steers more current into the pair's tail node, which lifts both
* driver gates. Feeding the tail and not the loads keeps the CMFB out of the offset.
Xcms pcm cms ctail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcmr VDD VCM ctail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xctail ctail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 250 nA
Xdiodecm pcm pcm VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; short, so the mirror pole is far above the loop
Xinject tail pcm VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* Outputs that start low pull both summing nodes down through C_int and turn the input pair off,
* which holds the drivers off for good. A weak detector on the sensed common mode pulls both driver
* gates down while it is below about 0.5 V, so the outputs rise and the pair turns back on.
Xstartp start vbl VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half a load finger, about 0.15 uA
Xstartn start cms VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; sinks far more at 0.7 V, so start rests near VSS
Xkickp drvp start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long and narrow, so it leaks nothing at rest
Xkickn drvn start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitors, top plate on the summing node
XCip0 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 13 units of about 1.83 pF
XCip1 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip2 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip3 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip4 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip5 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip6 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip7 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip8 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip9 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip10 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip11 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCip12 vgp SP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin0 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin1 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin2 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin3 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin4 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin5 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin6 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin7 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin8 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin9 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin10 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin11 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin12 vgn SN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input strings
XRp0 OUTP VPI rpw0 rpw0 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 64 units of about 0.4 Gohm at 92 pA
XRp1 rp1 VPI rpw0 rpw0 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; pairs face outward from one well, as in Rf
XRp2 rp1 VPI rpw1 rpw1 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp3 rp2 VPI rpw1 rpw1 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp4 rp2 VPI rpw2 rpw2 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp5 rp3 VPI rpw2 rpw2 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp6 rp3 VPI rpw3 rpw3 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp7 rp4 VPI rpw3 rpw3 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp8 rp4 VPI rpw4 rpw4 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp9 rp5 VPI rpw4 rpw4 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp10 rp5 VPI rpw5 rpw5 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp11 rp6 VPI rpw5 rpw5 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp12 rp6 VPI rpw6 rpw6 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp13 rp7 VPI rpw6 rpw6 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp14 rp7 VPI rpw7 rpw7 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp15 rp8 VPI rpw7 rpw7 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp16 rp8 VPI rpw8 rpw8 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp17 rp9 VPI rpw8 rpw8 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp18 rp9 VPI rpw9 rpw9 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp19 rp10 VPI rpw9 rpw9 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp20 rp10 VPI rpw10 rpw10 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp21 rp11 VPI rpw10 rpw10 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp22 rp11 VPI rpw11 rpw11 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp23 rp12 VPI rpw11 rpw11 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp24 rp12 VPI rpw12 rpw12 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp25 rp13 VPI rpw12 rpw12 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp26 rp13 VPI rpw13 rpw13 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp27 rp14 VPI rpw13 rpw13 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp28 rp14 VPI rpw14 rpw14 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp29 rp15 VPI rpw14 rpw14 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp30 rp15 VPI rpw15 rpw15 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp31 rp16 VPI rpw15 rpw15 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp32 rp16 VPI rpw16 rpw16 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp33 rp17 VPI rpw16 rpw16 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp34 rp17 VPI rpw17 rpw17 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp35 rp18 VPI rpw17 rpw17 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp36 rp18 VPI rpw18 rpw18 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp37 rp19 VPI rpw18 rpw18 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp38 rp19 VPI rpw19 rpw19 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp39 rp20 VPI rpw19 rpw19 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp40 rp20 VPI rpw20 rpw20 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp41 rp21 VPI rpw20 rpw20 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp42 rp21 VPI rpw21 rpw21 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp43 rp22 VPI rpw21 rpw21 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp44 rp22 VPI rpw22 rpw22 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp45 rp23 VPI rpw22 rpw22 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp46 rp23 VPI rpw23 rpw23 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp47 rp24 VPI rpw23 rpw23 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp48 rp24 VPI rpw24 rpw24 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp49 rp25 VPI rpw24 rpw24 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp50 rp25 VPI rpw25 rpw25 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp51 rp26 VPI rpw25 rpw25 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp52 rp26 VPI rpw26 rpw26 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp53 rp27 VPI rpw26 rpw26 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp54 rp27 VPI rpw27 rpw27 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp55 rp28 VPI rpw27 rpw27 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp56 rp28 VPI rpw28 rpw28 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp57 rp29 VPI rpw28 rpw28 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp58 rp29 VPI rpw29 rpw29 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp59 rp30 VPI rpw29 rpw29 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp60 rp30 VPI rpw30 rpw30 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp61 rp31 VPI rpw30 rpw30 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp62 rp31 VPI rpw31 rpw31 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRp63 vgp VPI rpw31 rpw31 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn0 OUTN VPI rnw0 rnw0 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn1 rn1 VPI rnw0 rnw0 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn2 rn1 VPI rnw1 rnw1 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn3 rn2 VPI rnw1 rnw1 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn4 rn2 VPI rnw2 rnw2 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn5 rn3 VPI rnw2 rnw2 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn6 rn3 VPI rnw3 rnw3 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn7 rn4 VPI rnw3 rnw3 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn8 rn4 VPI rnw4 rnw4 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn9 rn5 VPI rnw4 rnw4 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn10 rn5 VPI rnw5 rnw5 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn11 rn6 VPI rnw5 rnw5 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn12 rn6 VPI rnw6 rnw6 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn13 rn7 VPI rnw6 rnw6 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn14 rn7 VPI rnw7 rnw7 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn15 rn8 VPI rnw7 rnw7 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn16 rn8 VPI rnw8 rnw8 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn17 rn9 VPI rnw8 rnw8 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn18 rn9 VPI rnw9 rnw9 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn19 rn10 VPI rnw9 rnw9 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn20 rn10 VPI rnw10 rnw10 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn21 rn11 VPI rnw10 rnw10 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn22 rn11 VPI rnw11 rnw11 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn23 rn12 VPI rnw11 rnw11 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn24 rn12 VPI rnw12 rnw12 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn25 rn13 VPI rnw12 rnw12 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn26 rn13 VPI rnw13 rnw13 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn27 rn14 VPI rnw13 rnw13 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn28 rn14 VPI rnw14 rnw14 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn29 rn15 VPI rnw14 rnw14 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn30 rn15 VPI rnw15 rnw15 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn31 rn16 VPI rnw15 rnw15 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn32 rn16 VPI rnw16 rnw16 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn33 rn17 VPI rnw16 rnw16 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn34 rn17 VPI rnw17 rnw17 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn35 rn18 VPI rnw17 rnw17 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn36 rn18 VPI rnw18 rnw18 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn37 rn19 VPI rnw18 rnw18 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn38 rn19 VPI rnw19 rnw19 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn39 rn20 VPI rnw19 rnw19 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn40 rn20 VPI rnw20 rnw20 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn41 rn21 VPI rnw20 rnw20 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn42 rn21 VPI rnw21 rnw21 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn43 rn22 VPI rnw21 rnw21 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn44 rn22 VPI rnw22 rnw22 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn45 rn23 VPI rnw22 rnw22 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn46 rn23 VPI rnw23 rnw23 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn47 rn24 VPI rnw23 rnw23 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn48 rn24 VPI rnw24 rnw24 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn49 rn25 VPI rnw24 rnw24 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn50 rn25 VPI rnw25 rnw25 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn51 rn26 VPI rnw25 rnw25 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn52 rn26 VPI rnw26 rnw26 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn53 rn27 VPI rnw26 rnw26 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn54 rn27 VPI rnw27 rnw27 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn55 rn28 VPI rnw27 rnw27 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn56 rn28 VPI rnw28 rnw28 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn57 rn29 VPI rnw28 rnw28 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn58 rn29 VPI rnw29 rnw29 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn59 rn30 VPI rnw29 rnw29 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn60 rn30 VPI rnw30 rnw30 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn61 rn31 VPI rnw30 rnw30 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn62 rn31 VPI rnw31 rnw31 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn63 vgn VPI rnw31 rnw31 sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica current, 4 x 125 nA / (5 x 16 x 17) = 4 x 92 pA
* Near 100 pA the replica's VSG stays above 4 Ut at ff_hot, so it runs saturated and the
* units' resistance tracks it. At 25 pA the units fell to 0.64 of tt there.
* Identical fingers at every ratio, so the corner shift of the kit cancels.
Xfeeda vda vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiodea vda vda VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  ; 25 nA a finger
Xmirrora vdb vda VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiodeb vdb vdb VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=8 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
Xmirrorb vdc vdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1.6 nA
Xdiodec vdc vdc VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=8 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
Xsinkpi VPI vdc VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  ; 92 pA for each replica unit

* fast settle, four more 25 nA fingers for each replica unit, steered and never switched off
* The replica cannot pass much more at ss_cold, where VPI already sits near 0.1 V. Eight
* fingers pulled VPI to VSS there and the replica current collapsed.
* The fingers draw their current from VCM in both states of FAST: through the replica while
* FAST is high, through four dummy units while it is low. VCM comes through 10 kohm, and the
* same current switched on and off moved it by 2.9 mV, which changed the coarse DAC's charge
* by 0.4 % and moved the output by 120 mV at +300 mV when FAST was released.
Xfast fd vda fsrc VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  ; 100 nA a unit, R_int falls 500 to 700 times
Xfastdeg fsrc VDD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  ; always on: the source drop that the fingers were sized with
Xsteerr VPI FAST fd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long and narrow, so it leaks far less than 92 pA when off
Xsteerd vpd fastb fd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy0 vpd vpd VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as the replica units, so the fingers see the same drain voltage
Xdummy1 vpd vpd VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdummy2 vpd vpd VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdummy3 vpd vpd VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsinkpd vpd vdc VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  ; the replica's 4 x 92 pA, so vpd never floats on leakage while FAST is high

* replica units
* Four in parallel halve the spread of R_int that one unit's threshold mismatch gives.
Xreplica0 VPI VPI VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; the string unit, source and well at VCM
Xreplica1 VPI VPI VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xreplica2 VPI VPI VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xreplica3 VPI VPI VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends pemca_dsl
