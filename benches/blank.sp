PEMCA blanking bench: the window after each clock edge and its lead on the entering phase

.include ../blocks/pemca_bias.spice
.include ../blocks/pemca_clkgen.spice
.include ../blocks/pemca_blank.spice

* supply, enable and bias current
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm vcm 0 0.7

* chopper clock, 5 kHz with 5 ns edges
Vclk clksrc 0 pulse(0 {vdd} 0 5n 5n 99.995u 200u)
Rclk clksrc clk 1k

* blocks with the channel's clock routes and the gates of the three quads and the DAC
Xbias vdd 0 en ibias vcm vbp vbpc vbnc vbn vpr pemca_bias
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xblank vdd 0 clk vbn blk blkb pemca_blank
Cwp1 p1 0 100f
Cwp1b p1b 0 100f
Cwp2 p2 0 100f
Cwp2b p2b 0 100f

* switch gates of Rb and Rf, four minimum gates a line, and the route
Cblk blk 0 40f
Cblkb blkb 0 40f

.control
set num_threads=1
save v(vsup) v(clk) v(blk) v(p1) v(p2)
tran 2n 320u 0 20n

* rising edge at 200 us, falling edge at 300 us
meas tran supply find v(vsup) at=1u
let half = supply/2
meas tran clk_rise when v(clk)=half rise=1 td=150u
meas tran blk_on_rise when v(blk)=half rise=1 td=150u
meas tran blk_off_rise when v(blk)=half fall=1 td=150u
meas tran p1_on when v(p1)=half rise=1 td=150u
meas tran clk_fall when v(clk)=half fall=1 td=250u
meas tran blk_on_fall when v(blk)=half rise=1 td=250u
meas tran blk_off_fall when v(blk)=half fall=1 td=250u
meas tran p2_on when v(p2)=half rise=1 td=250u

* print the windows and the leads on the entering phase
let blank_rise_us = (blk_off_rise - clk_rise)*1e6
let blank_fall_us = (blk_off_fall - clk_fall)*1e6
let lead_rise_ns = (p1_on - blk_on_rise)*1e9
let lead_fall_ns = (p2_on - blk_on_fall)*1e9
echo "blank_rise_us = $&blank_rise_us"
echo "blank_fall_us = $&blank_fall_us"
echo "lead_rise_ns = $&lead_rise_ns"
echo "lead_fall_ns = $&lead_fall_ns"
.endc

.end
