PEMCA servo bench: a tone on an electrode offset, with the code computed from the offset

.include ../blocks/pemca_channel.spice

* KLU, which ran a channel transient faster than Sparse by hand (design notes, "Solver"); it breaks
* .noise, which this testbench does not run
.options klu

* tone in mVpp, differential electrode offset in mV, FAST release in ms
.param vpp_mv=1 offset_mv=0 fast_ms=6

* code: the nearest whole step of 3 units of VCM over 202 units of Cin, sign from the offset
* Functions, not parameters, because a value given with --at follows the deck and a parameter
* derived here would keep the default.
.func dac_code(offset) {min(31, floor(abs(offset)/(3*700/202) + 0.5))}
.func dac_bit(offset, weight) {floor(dac_code(offset)/weight) - 2*floor(dac_code(offset)/(2*weight))}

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
Vsp sp cmsrc sin({offset_mv/2000} {vpp_mv/4000} 100 {fast_ms*1m} 0 0)
Vsn sn cmsrc sin({-offset_mv/2000} {vpp_mv/4000} 100 {fast_ms*1m} 0 180)
Rep sp inp 10k
Ren2 sn inn 10k

* servo pins, FAST high until fast_ms
Vfast fastsrc 0 pwl(0 {vdd} {fast_ms*1m} {vdd} {fast_ms*1m + 1u} 0)
Rfast fastsrc fast 10k
Vsign csign 0 {offset_mv < 0 ? 0 : vdd}
Vc4 c4 0 {vdd*dac_bit(offset_mv, 16)}
Vc3 c3 0 {vdd*dac_bit(offset_mv, 8)}
Vc2 c2 0 {vdd*dac_bit(offset_mv, 4)}
Vc1 c1 0 {vdd*dac_bit(offset_mv, 2)}
Vc0 c0 0 {vdd*dac_bit(offset_mv, 1)}

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn fast csign c4 c3 c2 c1 c0 pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

* The integrator has no DC path of its own. A 10 Mohm bench resistor across each C_int gives the
* operating point a state with every loop of the integrator closed; the transient stops at 1 us and
* goes on with both resistors altered to 1e30 ohm. A plain resistor, unlike a conductance switched off
* by a behavioural source, lets ngspice's gmin stepping find the operating point.
Rholdp xdut.sp xdut.xdsl.vgp 10meg
Rholdn xdut.sn xdut.xdsl.vgn 10meg
* A 1 Mohm resistor from each integrator output to the bench's 0.7 V source gives the operating point one
* common mode, and goes at 1 us with the others. Without it the stepping methods failed in some mismatch
* samples and ngspice's transient fallback left both outputs near 1.3 V.
Rcmholdp xdut.sp cmsrc 1meg
Rcmholdn xdut.sn cmsrc 1meg

.control
save v(sp) v(sn) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn)
stop when time > 1u
tran 1u 19m 0 2u
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
alter rcmholdp resistance = 1e30
alter rcmholdn resistance = 1e30
delete all
resume

* write the tone, the OTA input common mode and the integrator output
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vicm = (v(xdut.gp) + v(xdut.gn))/2
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
set wr_singlescale
set wr_vecnames
wrdata servo.txt vin vout vicm vd vdcm
.endc

.end
