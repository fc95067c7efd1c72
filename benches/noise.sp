PEMCA noise bench

.include ../blocks/pemca_channel.spice

* supply, enable and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm cmsrc 0 0.7
Rcm cmsrc vcm 10k
Ccm vcm 0 100n

* clock held in phase 1
Vclk clksrc 0 {vdd}
Rclk clksrc clk 1k

* differential electrode source
Vdiff sp cmsrc dc 0 ac 1
Rep sp inp 10k
Ren2 cmsrc inn 10k

* channel and ADC load, servo at code zero with FAST low
Xdut vdd 0 en clk ibias vcm inp inn outp outn 0 0 0 0 0 0 0 pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

* The integrator has no DC path of its own. A noiseless 1 Tohm bench resistor across each C_int
* holds it near its settled value in the operating point, and sits far below the band in frequency.
Rholdp xdut.sp xdut.xdsl.vgp 1T noisy=0
Rholdn xdut.sn xdut.xdsl.vgn 1T noisy=0

* fine loop alone for its baseband noise, inputs at VCM, with its own bias
Ibias2 vdd ibias2 1u
Xbias2 vdd 0 en ibias2 vcm vbp2 vbpc2 vbnc2 vbn2 vpr2 pemca_bias
Xdsl2 vdd 0 vcm vbn2 0 vcm vcm sp2 sn2 pemca_dsl
Rhold2p sp2 xdsl2.vgp 1T noisy=0
Rhold2n sn2 xdsl2.vgn 1T noisy=0

* two array copies with every port held, CP driven in one and FP in the other, for the ratio of
* the fine units to Cin
Xcnet3 vdd 0 vcm vpr2 cp3 cn3 gp3 gn3 op3 on3 dp43 dp33 dp23 dp13 dp03 dn43 dn33 dn23 dn13 dn03 fp3 fn3 0 vdd pemca_cnet
Vcp3 cp3 0 dc 0.7 ac 1
Vfp3 fp3 0 dc 0.7 ac 0
Vgp3 gp3 0 0.7
Vcn3 cn3 0 0.7
Vgn3 gn3 0 0.7
Vop3 op3 0 0.7
Von3 on3 0 0.7
Vfn3 fn3 0 0.7
Rdp43 dp43 vcm 1
Rdp33 dp33 vcm 1
Rdp23 dp23 vcm 1
Rdp13 dp13 vcm 1
Rdp03 dp03 vcm 1
Rdn43 dn43 vcm 1
Rdn33 dn33 vcm 1
Rdn23 dn23 vcm 1
Rdn13 dn13 vcm 1
Rdn03 dn03 vcm 1

Xcnet4 vdd 0 vcm vpr2 cp4 cn4 gp4 gn4 op4 on4 dp44 dp34 dp24 dp14 dp04 dn44 dn34 dn24 dn14 dn04 fp4 fn4 0 vdd pemca_cnet
Vcp4 cp4 0 dc 0.7 ac 0
Vfp4 fp4 0 dc 0.7 ac 1
Vgp4 gp4 0 0.7
Vcn4 cn4 0 0.7
Vgn4 gn4 0 0.7
Vop4 op4 0 0.7
Von4 on4 0 0.7
Vfn4 fn4 0 0.7
Rdp44 dp44 vcm 1
Rdp34 dp34 vcm 1
Rdp24 dp24 vcm 1
Rdp14 dp14 vcm 1
Rdp04 dp04 vcm 1
Rdn44 dn44 vcm 1
Rdn34 dn34 vcm 1
Rdn24 dn24 vcm 1
Rdn14 dn14 vcm 1
Rdn04 dn04 vcm 1

.control
set wr_singlescale
set wr_vecnames

* integrator state of the operating point
op
let servo_vd_mv = 1000*(v(xdut.sp) - v(xdut.sn))
let servo_cm_mv = 500*(v(xdut.sp) + v(xdut.sn))
wrdata noise_op.txt servo_vd_mv servo_cm_mv

* channel density, input-referred
noise v(xdut.op, xdut.on) vdiff dec 100 0.5 100k
setplot noise1
let vn = inoise_spectrum
wrdata noise.txt vn

* integrator output density at baseband
noise v(sp2, sn2) vdiff dec 50 0.5 200
setplot noise3
let vd = onoise_spectrum
wrdata servo_noise.txt vd

* Cin and the fine units at the chopper frequency
ac lin 1 5k 5k
let cin_f = imag(i(vgp3))/(2*pi*5k)
let cdsl_f = imag(i(vgp4))/(2*pi*5k)
wrdata servo_ratio.txt cin_f cdsl_f
.endc

.end
