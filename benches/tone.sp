* PEMCA tone bench

.include ../blocks/pemca_channel.spice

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

* electrodes, 1 mVpp differential at 100 Hz
Vsp sp cmsrc sin(0 0.25m 100 0 0 0)
Vsn sn cmsrc sin(0 0.25m 100 0 0 180)
Rep sp inp 10k
Ren2 sn inn 10k

* servo at code zero, FAST high for the first 3 ms
Vfast fastsrc 0 pwl(0 {vdd} 3m {vdd} 3.001m 0)
Rfast fastsrc fast 10k

* channel and ADC load
Xdut vdd 0 en clk ibias vcm inp inn outp outn fast 0 0 0 0 0 0 pemca_channel
Cadcp outp 0 2p
Cadcn outn 0 2p

* The integrator has no DC path of its own. A 10 Mohm bench conductance across each C_int gives the
* operating point a state with every loop of the integrator closed, and is gone from 1 us on.
Bholdp xdut.sp xdut.xdsl.vgp i={v(xdut.sp, xdut.xdsl.vgp)*(time < 1u ? 100n : 0)}
Bholdn xdut.sn xdut.xdsl.vgn i={v(xdut.sn, xdut.xdsl.vgn)*(time < 1u ? 100n : 0)}

.control
save v(sp) v(sn) v(outp) v(outn) i(vsup) v(xdut.sp) v(xdut.sn)
tran 1u 25m 0 2u

* write the tone record
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let idd = -i(vsup)
let vd = v(xdut.sp) - v(xdut.sn)
let vdcm = (v(xdut.sp) + v(xdut.sn))/2
set wr_singlescale
set wr_vecnames
wrdata tone.txt vin vout idd vd vdcm
.endc

.end
