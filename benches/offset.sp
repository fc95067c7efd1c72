PEMCA residual offset bench

.include ../blocks/pemca_channel.spice

* KLU, which ran a channel transient faster than Sparse by hand (design notes, "Solver"); it breaks
* .noise, which this testbench does not run. Gear integration, as in every channel testbench: with
* +/-300 mV at the pins (servo testbench) the trapezoidal rule rang on the chopper edges and moved the
* chopped output for whole clock periods (design notes, "Integration method"). trtol=14 keeps Gear's
* time steps near the trapezoidal rule's; Gear's default gave the same gain within 0.002 dB at tt.
.options klu method=gear trtol=14
.param mc_mm_switch=1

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

* electrodes shorted to the common mode
Rep cmsrc inp 10k
Ren2 cmsrc inn 10k

* servo at code zero, FAST high for the first 3 ms
Vfast fastsrc 0 pwl(0 {vdd} 3m {vdd} 3.001m 0)
Rfast fastsrc fast 10k

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn fast 0 0 0 0 0 0 pemca_channel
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
tran 1u 7m 0 2u
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
alter rcmholdp resistance = 1e30
alter rcmholdn resistance = 1e30
delete all
resume

* write the output record
let vout = v(outp) - v(outn)
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
set wr_singlescale
set wr_vecnames
wrdata offset.txt vout vd vdcm
.endc

.end
