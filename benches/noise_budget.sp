PEMCA noise budget bench

.include ../blocks/pemca_channel.spice

* quiet = 1 makes the electrodes noiseless
.param quiet=0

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
Rep sp inp 10k noisy={1-quiet}
Ren2 cmsrc inn 10k noisy={1-quiet}

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
noise v(xdut.op, xdut.on) vdiff dec 100 0.5 100k 1

* write every spectrum of the noise plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_budget.txt all
.endc

.end
