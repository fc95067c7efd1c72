* PEMCA dead time at the chopper switch gates
.include ../blocks/pemca_clkgen.spice
.include ../blocks/pemca_chop.spice

* Supply and enable
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 1
Ren VDD EN 10k

* Bench clock, first rising edge at 10 us
Vclk CLKS 0 pulse(0 {vdd} 10u 5n 5n 99.995u 200u)
Rclk CLKS CLK 1k

* Device under test
Xclk VDD 0 EN CLK P1 P1B P2 P2B pemca_clkgen

* Clock routes to the three quads and the DAC, as in the channel
Cwp1 P1 0 60f
Cwp1b P1B 0 60f
Cwp2 P2 0 60f
Cwp2b P2B 0 60f

* Input quad from the electrodes into the input capacitors
Vel VEL 0 0.7
Relp VEL INP 10k
Reln VEL INN 10k
Xchin VDD 0 P1 P1B P2 P2B INP INN CP CN pemca_chop
Ccp CP 0 20p
Ccn CN 0 20p

* Output quad from the OTA outputs into the low-pass input
Vot VOT 0 0.7
Rop VOT OP 500k
Ron VOT ON 500k
Xchout VDD 0 P1 P1B P2 P2B OP ON DP DN pemca_chop
Rdp DP DF 1meg
Rdn DN DF 1meg
Cdf DF 0 40p

* Servo quad from the integrator outputs onto the fine units
Vsd VSD 0 0.7
Rsp VSD SP 100k
Rsn VSD SN 100k
Xchds VDD 0 P1 P1B P2 P2B SP SN FP FN pemca_chop
Cfp FP 0 0.45p
Cfn FN 0 0.45p

* Gate load of the DAC's phase inputs: eight 0.84/0.15 gates and their overlap on each phase
Cdacp1 P1 0 15f
Cdacp2 P2 0 15f

.control
save v(vdd) v(p1) v(p1b) v(p2) v(p2b)

* Step the gate edges finely without a small TMAX over the whole run
* Gear with trtol=1 lands within 10 ps of a 0.02 ns fixed-step run, in about 1000 points.
option method=gear trtol=1
tran 0.1n 400u 0 1u

* Write the gate nets
set wr_singlescale
set wr_vecnames
wrdata deadtime.txt v(vdd) v(p1) v(p1b) v(p2) v(p2b)
.endc
.end
