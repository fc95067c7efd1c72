PEMCA servo bench: a tone on an electrode offset, and the same run at code zero with no offset

.include ../blocks/pemca_channel.spice

* KLU, which ran a channel transient faster than Sparse by hand (design notes, "Solver"); it breaks
* .noise, which this testbench does not run. Gear integration, as in every channel testbench: with
* +/-300 mV at the pins (servo testbench) the trapezoidal rule rang on the chopper edges and moved the
* chopped output for whole clock periods (design notes, "Integration method"). trtol=14 keeps Gear's
* time steps near the trapezoidal rule's; Gear's default gave the same gain within 0.002 dB at tt.
.options klu method=gear trtol=14

* tone in mVpp, differential electrode offset in mV, FAST release and run length in ms
* electrode 0 is 10 kohm, electrode 1 is 51 kohm in parallel with 47 nF (IEC 60601-2-27, general test circuit)
.param vpp_mv=1 offset_mv=0 electrode=0 fast_ms=7 stop_ms=17

* input impedance of the corner
* The electrodes charge Cin and the bottom-plate load of CP and CN on every edge, so the input is a
* switched capacitance 1/(2 f C) from the corner's MIM capacitance per area.
.param cunit = {sw_cap_mim_ca*(10 + sw_cap_mim_dw*1e6)**2}
.param zin_ohm = {1/(2*5k*(202*cunit + 0.45p))}

* electrode model, code and drop
* Functions, not parameters, because a value given with --at follows the deck and a parameter
* derived here would keep the default. The code is the nearest whole step of 3 units of VCM over 202
* units of Cin to the offset that reaches the pins, and the drop is the mean electrode current times R.
.func relec(model) {model > 0.5 ? 51k : 10k}
.func celec(model) {model > 0.5 ? 47n : 1f}
.func idrop(offset, model) {offset/1000/(zin_ohm + 2*relec(model))}
.func vpins(offset, model) {offset*zin_ohm/(zin_ohm + 2*relec(model))}
.func dac_code(offset, model) {min(31, floor(abs(vpins(offset, model))/(3*700/202) + 0.5))}
.func dac_bit(offset, model, weight) {floor(dac_code(offset, model)/weight) - 2*floor(dac_code(offset, model)/(2*weight))}

* integrator's settled output
* The fine loop takes the residual that the code leaves, about -100 mV of integrator output for each mV.
* Through a resistive electrode every edge charge settles, so the whole offset counts; an electrode
* capacitor keeps the mean drop. The DAC's VCM is 695.5 mV at tt, the bench's 0.7 V less the DAC's and
* the integrator's current through 10 kohm.
.func veff(offset, model) {offset*(model > 0.5 ? zin_ohm/(zin_ohm + 2*51k) : 1)}
.func residual(offset, model) {sgn(offset)*(abs(veff(offset, model)) - dac_code(offset, model)*3*695.5/202)}
.func vd_start(offset, model) {-0.1*residual(offset, model)}

* DAC's mean current from VCM: every selected unit of both sides is charged from VSS to VCM once a period
.func idac(offset, model) {2*5k*3*dac_code(offset, model)*cunit*0.6955}

* supply, enable and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm cmsrc 0 0.7
Rcm cmsrc vcm 10k
Ccm vcm 0 100n

* chopper clock, 5 kHz with 5 ns edges
Vclk clksrc 0 pulse(0 {vdd} 0 5n 5n 99.995u 200u)
Rclk clksrc clk 1k

* electrodes, half of the tone and of the offset on each side
* The tone starts when FAST is released. A loop released while it tracks a tone keeps the
* tracked part of the tone as DC, which the slow loop then takes seconds to remove.
Vofp sp0 cmsrc {offset_mv/2000}
Vofn sn0 cmsrc {-offset_mv/2000}
Vsp sp sp0 sin(0 {vpp_mv/4000} 100 {fast_ms*1m} 0 0)
Vsn sn sn0 sin(0 {vpp_mv/4000} 100 {fast_ms*1m} 0 180)
Rep sp inp {relec(electrode)}
Cep sp inp {celec(electrode)}
Ren2 sn inn {relec(electrode)}
Cen2 sn inn {celec(electrode)}

* The operating point has no electrode current and no DAC current, because the chopper is held. These
* sources draw the mean currents of the running chopper in it, so the electrode capacitors and the VCM
* filter start at their settled drops, and go at 1 us with the holds below. The DAC's charge follows
* VCM, and the 1.2 mV that VCM would still have to fall through 10 kohm and 100 nF is 0.5 mV at the input.
Idropp inp cmsrc {idrop(offset_mv, electrode)}
Idropn cmsrc inn {idrop(offset_mv, electrode)}
Idac vcm 0 {idac(offset_mv, electrode)}

* servo pins, FAST high until fast_ms
Vfast fastsrc 0 pwl(0 {vdd} {fast_ms*1m} {vdd} {fast_ms*1m + 1u} 0)
Rfast fastsrc fast 10k
Vsign csign 0 {offset_mv < 0 ? 0 : vdd}
Vc4 c4 0 {vdd*dac_bit(offset_mv, electrode, 16)}
Vc3 c3 0 {vdd*dac_bit(offset_mv, electrode, 8)}
Vc2 c2 0 {vdd*dac_bit(offset_mv, electrode, 4)}
Vc1 c1 0 {vdd*dac_bit(offset_mv, electrode, 2)}
Vc0 c0 0 {vdd*dac_bit(offset_mv, electrode, 1)}

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn fast csign c4 c3 c2 c1 c0 pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

* The integrator has no DC path of its own. A 10 Mohm bench resistor across each C_int gives the
* operating point a state with every loop of the integrator closed; the transient stops at 1 us and
* goes on with both resistors altered to 1e30 ohm. A plain resistor, unlike a conductance switched off
* by a behavioural source, lets ngspice's gmin stepping find the operating point. The sources in series
* leave each C_int charged to half the settled output, so FAST has only the estimate's error to remove.
Rholdp xdut.sp holdp 10meg
Vholdp holdp xdut.xdsl.vgp {vd_start(offset_mv, electrode)/2}
Rholdn xdut.sn holdn 10meg
Vholdn holdn xdut.xdsl.vgn {-vd_start(offset_mv, electrode)/2}
* A 1 Mohm resistor from each integrator output to the bench's 0.7 V source gives the operating point one
* common mode, and goes at 1 us with the others. Without it the stepping methods failed in some mismatch
* samples and ngspice's transient fallback left both outputs near 1.3 V.
Rcmholdp xdut.sp cmsrc 1meg
Rcmholdn xdut.sn cmsrc 1meg

* the run on the offset, with the length given by --at
.tran 1u {stop_ms*1m} 0 2u

.control
save v(vsup) v(sp) v(sn) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn) v(xdut.op) v(xdut.on)
save i(vsp) i(vsn)

* run on the offset with its code
stop when time > 1u
run
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
alter rcmholdp resistance = 1e30
alter rcmholdn resistance = 1e30
alter idropp dc = 0
alter idropn dc = 0
alter idac dc = 0
delete all
resume
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vicm = (v(xdut.gp) + v(xdut.gn))/2
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
let ielp = -i(vsp)
let ieln = i(vsn)
let vop = v(xdut.op)
let von = v(xdut.on)
let supply = v(vsup)
set wr_singlescale
set wr_vecnames
wrdata servo.txt vin vout vicm vd vdcm ielp ieln vop von supply

* the same channel at code zero with no offset, for the OTA input common mode
* Its common mode settles within 1 ms, so 3 ms do; the post script checks that it no longer moves.
alter vofp dc = 0
alter vofn dc = 0
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vholdp dc = 0
alter vholdn dc = 0
alter rholdp resistance = 10meg
alter rholdn resistance = 10meg
alter rcmholdp resistance = 1meg
alter rcmholdn resistance = 1meg
stop when time > 1u
tran 1u 3m 0 2u
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
alter rcmholdp resistance = 1e30
alter rcmholdn resistance = 1e30
delete all
resume
let vicm = (v(xdut.gp) + v(xdut.gn))/2
wrdata servo_reference.txt vicm
.endc

.end
