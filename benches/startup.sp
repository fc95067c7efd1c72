* PEMCA start-up bench

.include ../blocks/pemca_channel.spice

* start_mv below zero starts the inputs that far from VCM at full supply
* en_toggle = 1 pulls EN low from 0.5 to 1.5 ms
.param start_mv=0 en_toggle=0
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

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

.ic v(xdut.gp)={0.7 + start_mv/1000} v(xdut.gn)={0.7 + start_mv/1000}

.control
* reference from the operating point at full supply, phase 1
op
let vicm_op = (v(xdut.gp) + v(xdut.gn))/2
let vpr_op = v(xdut.vpr)
print vicm_op vpr_op
set wr_singlescale
set wr_vecnames
wrdata startup_op.txt vicm_op

* supply ramp with the clock running
save v(xdut.gp) v(xdut.gn)
tran 2u 80m 0 5u
let vicm = (v(xdut.gp) + v(xdut.gn))/2
wrdata startup.txt vicm
.endc

.end
