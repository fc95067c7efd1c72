* PEMCA fine DC servo integrator
.include ../blocks/pemca_dsl.spice
.include ../blocks/pemca_chop.spice
.include ../blocks/pemca_clkgen.spice
.include ../blocks/pemca_bias.spice

* supply, with the block on its own source for its current
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vdsl vdd vdddsl 0
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm vcm0 0 0.7
Rcm vcm0 vcm 10k
Ccm vcm 0 100n

* mismatch runs skip the swing sweep and the transient
Vmm mm 0 {mc_mm_switch}

* FAST and the differential input, both set per analysis
Vfast fast 0 0
.param vid = 0
Vinp inp 0 dc {0.7 + vid/2} ac 0.5
Vinn inn 0 dc {0.7 - vid/2} ac -0.5
Vstepp inps inp pulse(0 0 2.5m 1u 1u 10 20)
Vstepn inns inn pulse(0 0 2.5m 1u 1u 10 20)
Rinp inps outp 1meg
Rinn inns outn 1meg

* bias, block and the quad onto Cdsl
Xbias vdd 0 en ibias vcm vbp vbpc vbnc vbn vpr pemca_bias
Xdsl vdddsl 0 vcm vbn fast outp outn sp sn pemca_dsl
Vclk clks 0 pulse(0 {vdd} 10u 5n 5n 99.995u 200u)
Rclk clks clk 1k
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xchds vdd 0 p1 p1b p2 p2b sp sn fp fn pemca_chop
Cwp1 p1 0 40f
Cwp1b p1b 0 40f
Cwp2 p2 0 40f
Cwp2b p2b 0 40f
Cwsp sp 0 30f
Cwsn sn 0 30f

* Cdsl, top plate on the node that stands for GP and GN
Vg vg 0 0.7
XCdp0 vg fp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdp1 vg fp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdn0 vg fn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdn1 vg fn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* State of the integrator
* The loop has no DC path of its own, so 1 Tohm across each integrating capacitor gives every
* .op and .ac a stated state (a DC gain near 38). It costs 1 pA at 1 V in the transient.
Rstatep sp xdsl.vgp 1t
Rstaten sn xdsl.vgn 1t

* current into the summing nodes for the swing sweep
Isw xdsl.vgn xdsl.vgp dc 0

* transient start, SP - SN = 1 V as after settling on a 10 mV electrode offset
.ic v(sp)=1.2 v(sn)=0.2

.control
set num_threads=1

* operating point, FAST low
op
let idd_ua = 1e6*i(vdsl)
let vdd_now = v(vdd)
let mm_now = v(mm)
set mm_run = "$&mm_now"
set vdd_high = "$&vdd_now"
let vocm_mv = 500*(v(sp) + v(sn))
let vod_mv = 1000*(v(sp) - v(sn))
let vos_uv = 1e6*(v(xdsl.vgp) - v(xdsl.vgn))
let vin_cm_mv = 500*(v(xdsl.vgp) + v(xdsl.vgn))
let tail_mv = 1000*v(xdsl.tail)
let i_int_pa = 1e12*@m.xdsl.xreplica0.msky130_fd_pr__pfet_01v8[id]
let vcms_mv = 1000*v(xdsl.cms)
print idd_ua vocm_mv vod_mv vos_uv vin_cm_mv tail_mv i_int_pa vcms_mv

* integrator response, FAST low
ac dec 10 1m 100meg
let vd_in = v(xdsl.vgp) - v(xdsl.vgn)
let vd_out = v(sp) - v(sn)
let amp = vd_out/vd_in
let amp_db = db(amp)
let rint = (v(outp) - v(xdsl.vgp))/(-i(vinp))
let yint = (-i(vinp))/(v(sp) - v(xdsl.vgp))
meas ac a0_db find amp_db at=10m
meas ac rint_ohm find rint at=10m
let yint_i = imag(yint)
meas ac yint_im find yint_i at=1
let rint_gohm = 1e-9*abs(rint_ohm)
let cint_pf = -1e12*yint_im/(2*pi)
let fhp_hz = 1/(2*pi*rint_gohm*1e9*cint_pf*1e-12)
print rint_gohm cint_pf fhp_hz a0_db
set rint_keep = "$&rint_gohm"
set cint_keep = "$&cint_pf"

* FAST high
alter vfast dc = $vdd_high
op
let i_fast_na = 1e9*@m.xdsl.xreplica0.msky130_fd_pr__pfet_01v8[id]
print i_fast_na
ac dec 10 1m 100meg
let rintf = (v(outp) - v(xdsl.vgp))/(-i(vinp))
meas ac rintf_ohm find rintf at=10m
let rint_fast_mohm = 1e-6*abs(rintf_ohm)
let fast_ratio = $rint_keep*1000/rint_fast_mohm
set rfast_keep = "$&rint_fast_mohm"
print rint_fast_mohm fast_ratio
alter vfast dc = 0

if $mm_run = 0

* output swing, the amplifier's own gain as a current into the summing nodes drives the outputs
* through the 1 Tohm state resistors to the rails
dc isw -3p 3p 0.05p
let vod = v(sp) - v(sn)
let vamp = v(xdsl.vgp) - v(xdsl.vgn)
let ainc = deriv(vod)/deriv(vamp)
let ainc_db = 20*log10(abs(ainc) + 1e-6)
meas dc vod_lo find vod when ainc_db=60 rise=1
meas dc vod_hi find vod when ainc_db=60 fall=last
let swing_pos_mv = 500*vod_lo
let swing_neg_mv = -500*vod_hi
print swing_pos_mv swing_neg_mv

* transient, FAST high: the output held at 1 V while the quad switches, then a 10 mV step
alter vinp dc = 0.7
alter vinn dc = 0.7
alter vfast dc = $vdd_high
alter @vstepp[pulse] = [ 0 5m 2.5m 1u 1u 10 20 ]
alter @vstepn[pulse] = [ 0 -5m 2.5m 1u 1u 10 20 ]
tran 10n 4.5m 0 1u
let vod = v(sp) - v(sn)
let vid = v(outp) - v(outn)
meas tran vod_a avg vod from=0.5m to=0.7m
meas tran vod_b avg vod from=2.3m to=2.5m
meas tran vod_c avg vod from=3.0m to=3.2m
meas tran vod_d avg vod from=4.2m to=4.4m
meas tran vid_cd avg vid from=3.0m to=4.4m
let vgd = v(xdsl.vgp) - v(xdsl.vgn)
meas tran vgd_h avg vgd from=1.7m to=2.5m
meas tran vid_h avg vid from=1.7m to=2.5m
meas tran vcm_t avg v(sp) from=0.5m to=2.5m
meas tran vcn_t avg v(sn) from=0.5m to=2.5m
let vod_hold_v = vod_a
let vg_err_uv = 1e6*(vgd_h - vid_h)
let hold_drift_mv = 1000*(vod_b - vod_a)
let vocm_tran_mv = 500*(vcm_t + vcn_t)
let ramp_v_s = (vod_d - vod_c)/1.2m
let ramp_expected_v_s = -vid_cd/($rfast_keep*1e6*$cint_keep*1e-12)
let ramp_ratio = ramp_v_s/ramp_expected_v_s
print vod_hold_v vg_err_uv hold_drift_mv vocm_tran_mv ramp_v_s ramp_expected_v_s ramp_ratio
end
.endc
.end
