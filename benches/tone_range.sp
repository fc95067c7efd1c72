PEMCA tone bench with a set amplitude and electrode offset

.include ../blocks/pemca_channel.spice

* differential tone in mVpp and differential DC offset in mV at the electrodes
.param vpp_mv=1 offset_mv=0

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
Vsp sp cmsrc sin({offset_mv/2000} {vpp_mv/4000} 100 0 0 0)
Vsn sn cmsrc sin({-offset_mv/2000} {vpp_mv/4000} 100 0 0 180)
Rep sp inp 10k
Ren2 sn inn 10k

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
save v(sp) v(sn) v(outp) v(outn) v(xdut.gp) v(xdut.gn)
tran 1u 25m 0 2u

* write the tone and the OTA input common mode
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vicm = (v(xdut.gp) + v(xdut.gn))/2
set wr_singlescale
set wr_vecnames
wrdata range.txt vin vout vicm
.endc

.end
