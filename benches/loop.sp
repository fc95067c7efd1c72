* PEMCA OTA loop gain by Tian's probe
.include ../blocks/pemca_clkgen.spice
.include ../blocks/pemca_chop.spice
.include ../blocks/pemca_cnet.spice
.include ../blocks/pemca_ota.spice
.include ../blocks/pemca_bias.spice
.include ../blocks/pemca_lpf.spice
.include ../blocks/pemca_dac.spice
.include ../blocks/pemca_dsl.spice

* supply and static pins
Vdd vdd0 0 {vdd}
Rdd vdd0 vdd 1
Ren vdd en 10k
Rclk vdd clk 1k
Ibias vdd ibias 1u
Vcm vcm0 0 0.7
Rcm vcm0 vcm 10k
Ccm vcm 0 100n

* electrodes at the source common mode
* relec = 1m stands for shorted electrodes and 1g for leads off
.param relec=10k
Vsrc src 0 0.7
Relp src inp {relec}
Reln src inn {relec}

* channel from its blocks, with probes after the OTA outputs
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xchin vdd 0 p1 p1b p2 p2b inp inn cp cn pemca_chop
Xcnet vdd 0 vcm vpr cp cn gp gn op on dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 fp fn 0 vdd pemca_cnet
Xota vdd 0 vcm vbp vbpc vbnc vbn gp gn oap oan senp senn pemca_ota
Xchout vdd 0 p1 p1b p2 p2b op on dp dn pemca_chop
Xlpf 0 dp dn outp outn pemca_lpf
Xbias vdd 0 en ibias vcm vbp vbpc vbnc vbn vpr pemca_bias

* servo at code zero with FAST low, the integrator held by a 1 Tohm bench resistor across each C_int
Xdac vdd 0 vcm p1 p2 0 0 0 0 0 0 dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 pemca_dac
Xdsl vdd 0 vcm vbn 0 outp outn sp sn pemca_dsl
Xchds vdd 0 p1 p1b p2 p2b sp sn fp fn pemca_chop
Rholdp sp xdsl.vgp 1T
Rholdn sn xdsl.vgn 1T
Cadcp outp 0 2p
Cadcn outn 0 2p

* wire loads of the channel
Cwcp cp 0 45f
Cwcn cn 0 45f
Cwop op 0 45f
Cwon on 0 45f
Cwdp dp 0 30f
Cwdn dn 0 30f
Cwvpr vpr 0 30f
Cwvbp vbp 0 30f
Cwvbpc vbpc 0 30f
Cwvbnc vbnc 0 30f
Cwvbn vbn 0 30f
Cwsp sp 0 30f
Cwsn sn 0 30f
Cwfp fp 0 30f
Cwfn fn 0 30f
Cwp1 p1 0 60f
Cwp1b p1b 0 60f
Cwp2 p2 0 60f
Cwp2b p2b 0 60f

* differential probes, between the OTA outputs and the feedback network and loads
Vprobep oap op dc 0 ac 0
Vproben oan on dc 0 ac 0
Iprobep 0 oap dc 0 ac 0
Iproben 0 oan dc 0 ac 0

* common-mode probes, between the OTA outputs and its CMFB sense inputs
Vsensep oap senp dc 0 ac 0
Vsensen oan senn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(sp) v(sn) v(xota.tail) @m.xota.xtail.msky130_fd_pr__pfet_01v8[id] v(oap) v(oan) i(vprobep) i(vproben)
+ i(vsensep) i(vsensen) @m.xota.xctlp.msky130_fd_pr__nfet_01v8[id] @m.xota.xctln.msky130_fd_pr__nfet_01v8[id]

* operating point of the tail, the output common mode and the CMFB control sinks
op
let tail_vsd_mv = 1000*(v(vdd) - v(xota.tail))
let tail_ua = 1e6*@m.xota.xtail.msky130_fd_pr__pfet_01v8[id]
let vocm_mv = 500*(v(oap) + v(oan))
let ctlp_ua = 1e6*@m.xota.xctlp.msky130_fd_pr__nfet_01v8[id]
let ctln_ua = 1e6*@m.xota.xctln.msky130_fd_pr__nfet_01v8[id]
let servo_vd_mv = 1000*(v(sp) - v(sn))
let servo_cm_mv = 500*(v(sp) + v(sn))
wrdata loop_op.txt tail_vsd_mv tail_ua vocm_mv ctlp_ua ctln_ua servo_vd_mv servo_cm_mv

* differential voltage injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 10 1g
let dv1 = (v(oap) - v(oan))/2
let di1 = (i(vprobep) - i(vproben))/2
let dm_v1_re = real(dv1)
let dm_v1_im = imag(dv1)
let dm_i1_re = real(di1)
let dm_i1_im = imag(di1)

* differential current injection
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 10 1g
let dv2 = (v(oap) - v(oan))/2
let di2 = (i(vprobep) - i(vproben))/2
let dm_v2_re = real(dv2)
let dm_v2_im = imag(dv2)
let dm_i2_re = real(di2)
let dm_i2_im = imag(di2)

* common-mode voltage injection
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iproben[acphase] = 0
alter @vsensep[acmag] = 1
alter @vsensen[acmag] = 1
ac dec 20 10 1g
let cv1 = (v(oap) + v(oan))/2
let ci1 = (i(vsensep) + i(vsensen))/2
let cm_v1_re = real(cv1)
let cm_v1_im = imag(cv1)
let cm_i1_re = real(ci1)
let cm_i1_im = imag(ci1)

* common-mode current injection
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 20 10 1g
let cv2 = (v(oap) + v(oan))/2
let ci2 = (i(vsensep) + i(vsensen))/2
let cm_v2_re = real(cv2)
let cm_v2_im = imag(cv2)
let cm_i2_re = real(ci2)
let cm_i2_im = imag(ci2)

* write the four runs on one frequency scale
let f_hz = real(frequency)
let dm_v1r = ac1.dm_v1_re
let dm_v1i = ac1.dm_v1_im
let dm_i1r = ac1.dm_i1_re
let dm_i1i = ac1.dm_i1_im
let dm_v2r = ac2.dm_v2_re
let dm_v2i = ac2.dm_v2_im
let dm_i2r = ac2.dm_i2_re
let dm_i2i = ac2.dm_i2_im
let cm_v1r = ac3.cm_v1_re
let cm_v1i = ac3.cm_v1_im
let cm_i1r = ac3.cm_i1_re
let cm_i1i = ac3.cm_i1_im
let cm_v2r = cm_v2_re
let cm_v2i = cm_v2_im
let cm_i2r = cm_i2_re
let cm_i2i = cm_i2_im
wrdata loop_ac.txt f_hz dm_v1r dm_v1i dm_i1r dm_i1i dm_v2r dm_v2i dm_i2r dm_i2i cm_v1r cm_v1i cm_i1r cm_i1i cm_v2r cm_v2i cm_i2r cm_i2i
.endc
.end
