* PEMCA start-up bench

.include ../blocks/pemca_channel.spice

* KLU, which ran a channel transient faster than Sparse by hand (design notes, "Solver"); it breaks
* .noise, which this testbench does not run. Gear integration, as in every channel testbench: with
* +/-300 mV at the pins (servo testbench) the trapezoidal rule rang on the chopper edges and moved the
* chopped output for whole clock periods (design notes, "Integration method"). trtol=14 keeps Gear's
* time steps near the trapezoidal rule's; Gear's default gave the same gain within 0.002 dB at tt.
.options klu method=gear trtol=14

* start_mv below zero starts the inputs that far from VCM at full supply
* en_toggle = 1 pulls EN low from 0.5 to 1.5 ms
* fast_ms above zero holds FAST high that long, zero keeps it low as the row is judged
.param start_mv=0 en_toggle=0 fast_ms=0
.param vstart={start_mv < 0 ? vdd : 0}

* supply ramp, enable and references
Vsup vsup 0 dc {vdd} pwl(0 {vstart} 100u {vdd})
Rsup vsup vdd 1
Ven ensrc 0 dc {vdd} pulse({vdd} {vdd*(1-en_toggle)} 0.5m 1u 1u 1m 1)
Ren ensrc en 10k
Ibias vdd ibias 1u
Vcm cmsrc 0 0.7
Rcm cmsrc vcm 10k
Ccm vcm 0 100n

* chopper clock, held high in the operating point
Vclk clksrc 0 dc {vdd} pulse(0 {vdd} 0 5n 5n 99.995u 200u)
Rclk clksrc clk 1k

* electrodes at the common mode
Rep cmsrc inp 10k
Ren2 cmsrc inn 10k

* servo at code zero
Vfast fastsrc 0 pwl(0 {fast_ms > 0 ? vdd : 0} {max(fast_ms, 1)*1m} {fast_ms > 0 ? vdd : 0} {max(fast_ms, 1)*1m + 1u} 0)
Rfast fastsrc fast 10k

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn fast 0 0 0 0 0 0 pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

.ic v(xdut.gp)={0.7 + start_mv/1000} v(xdut.gn)={0.7 + start_mv/1000}

* integrator held at VCM by a 1 Tohm bench resistor across each C_int for the reference operating point only
RholdP xdut.sp xdut.xdsl.vgp 1T
RholdN xdut.sn xdut.xdsl.vgn 1T

.control
* reference from the operating point at full supply, phase 1
op
let vicm_op = (v(xdut.gp) + v(xdut.gn))/2
let vpr_op = v(xdut.vpr)
let servo_vd_op_mv = 1000*(v(xdut.sp) - v(xdut.sn))
print vicm_op vpr_op servo_vd_op_mv
set wr_singlescale
set wr_vecnames
wrdata startup_op.txt vicm_op

* supply ramp with the clock running, without the bench's integrator hold
alter rholdp resistance = 1e30
alter rholdn resistance = 1e30
save v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn)
tran 2u 70m 0 5u
let vicm = (v(xdut.gp) + v(xdut.gn))/2
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
wrdata startup.txt vicm vd vdcm
.endc

.end
