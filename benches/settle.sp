PEMCA fast settle bench: a 300 mV electrode step with FAST high

.include ../blocks/pemca_channel.spice

* KLU, which ran a channel transient faster than Sparse by hand (design notes, "Solver"); it breaks
* .noise, which this testbench does not run. Gear integration, as in every channel testbench: with
* +/-300 mV at the pins (servo testbench) the trapezoidal rule rang on the chopper edges and moved the
* chopped output for whole clock periods (design notes, "Integration method"). trtol=14 keeps Gear's
* time steps near the trapezoidal rule's; Gear's default gave the same gain within 0.002 dB at tt.
.options klu method=gear trtol=14

* electrode step in mV at 2 ms, where the post script expects it, in a run of 11 ms
.param step_mv=300 step_ms=2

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

* electrodes step apart by step_mv at step_ms, 1 us edge
Vsp sp cmsrc pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {step_mv/2000})
Vsn sn cmsrc pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {-step_mv/2000})
Rep sp inp 10k
Ren2 sn inn 10k

* FAST high throughout, code pins switch with the step as from a controller that knows the offset
Vfast fast 0 {vdd}
Vsign csign 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {step_mv < 0 ? 0 : vdd})
Vc4 c4 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {vdd*dac_bit(step_mv, 16)})
Vc3 c3 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {vdd*dac_bit(step_mv, 8)})
Vc2 c2 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {vdd*dac_bit(step_mv, 4)})
Vc1 c1 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {vdd*dac_bit(step_mv, 2)})
Vc0 c0 0 pwl(0 0 {step_ms*1m} 0 {step_ms*1m + 1u} {vdd*dac_bit(step_mv, 1)})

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
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
stop when time > 1u
tran 1u 11m 0 2u
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
alter rcmholdp resistance = 1e30
alter rcmholdn resistance = 1e30
delete all
resume

* write the output and the integrator output
let vout = v(outp) - v(outn)
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout vd vdcm
.endc

.end
