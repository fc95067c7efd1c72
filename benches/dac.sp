PEMCA coarse offset DAC bench: one step and its sign

.include ../blocks/pemca_bias.spice
.include ../blocks/pemca_clkgen.spice
.include ../blocks/pemca_chop.spice
.include ../blocks/pemca_cnet.spice
.include ../blocks/pemca_dac.spice

* electrode offset
.param offset_mv = 300

* run selection
* offset_on scales the applied offset, code_run is the magnitude code, with CSIGN high
.param offset_on = 1
.param code_run = 0
.param b4 = {floor(code_run / 16)}
.param b3 = {floor(code_run / 8) - 2 * floor(code_run / 16)}
.param b2 = {floor(code_run / 4) - 2 * floor(code_run / 8)}
.param b1 = {floor(code_run / 2) - 2 * floor(code_run / 4)}
.param b0 = {code_run - 2 * floor(code_run / 2)}

* supply, enable and bias current
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ren vdd en 10k
Ibias vdd ibias 1u

* common-mode reference, the bias replica fed through its own branch
Vcm cmsrc 0 0.7
Rcm cmsrc vcm 10k
Ccm vcm 0 100n
Vi0 vcm vcmbias 0

* chopper clock, 5 kHz with 5 ns edges, high is phase 1
Vclk clksrc 0 pulse(0 {vdd} 0 5n 5n 99.995u 200u)
Rclk clksrc clk 1k

* electrodes at VCM plus and minus half the offset
Velp elp 0 {0.7 + offset_on * offset_mv / 2000}
Veln eln 0 {0.7 - offset_on * offset_mv / 2000}
Relp elp inp 10k
Reln eln inn 10k

* code pins
Vsign csign 0 {vdd}
Vc4 c4 0 {b4 * vdd}
Vc3 c3 0 {b3 * vdd}
Vc2 c2 0 {b2 * vdd}
Vc1 c1 0 {b1 * vdd}
Vc0 c0 0 {b0 * vdd}

* blocks
Xbias vdd 0 en ibias vcmbias vbp vbpc vbnc vbn vpr pemca_bias
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xchin vdd 0 p1 p1b p2 p2b inp inn cp cn pemca_chop
Xcnet vdd 0 vcm vpr cp cn gp gn op on dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 fp fn 0 vdd pemca_cnet
Xdac vdd 0 vcm p1 p2 csign c4 c3 c2 c1 c0 dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 pemca_dac

* wire loads as in the channel
Cwp1 p1 0 40f
Cwp1b p1b 0 40f
Cwp2 p2 0 40f
Cwp2b p2b 0 40f
Cwcp cp 0 45f
Cwcn cn 0 45f
Cwvpr vpr 0 30f

* held OTA inputs and outputs, fine-loop plates at VCM
Vgp gp 0 0.7
Vgn gn 0 0.7
Vop op 0 0.7
Von on 0 0.7
Vfp fp 0 0.7
Vfn fn 0 0.7

* charge into the held inputs, 1 mV for each 10 pC
* The integrators use the simulator's own integration of every step, so their charge matches
* the capacitors' charge even where a breakpoint drops the order. Their 10 s time constant
* loses 1e-5 of a window's charge, and their 1 Gohm keeps the operating point well posed.
Fqp 0 qp vgp 1
Cqp qp 0 10n
Rqp qp 0 1G
Fqn 0 qn vgn 1
Cqn qn 0 10n
Rqn qn 0 1G

* Gear damps the ringing that trapezoidal integration leaves on the weakly-on input switches at
* ss_cold. It stays in the netlist because reset drops options set from the control section.
.options method=gear

.control
set num_threads=1

* offset alone at code 0
* Each window of 100 us holds one edge. The last enters phase 1 at 0.6 ms, the one before phase 2.
* One step loads VCM with about 4 nA, 40 uV through the bench's 10 kohm, so 0.65 ms runs suffice.
alterparam offset_on = 1
alterparam code_run = 0
reset
tran 0.2u 0.65m 0 2u
let qdiff = (v(qp) - v(qn)) * 10n
meas tran qa0 find qdiff at=0.45m
meas tran qa1 find qdiff at=0.55m
meas tran qa2 find qdiff at=0.65m
let offset_mv = (v(elp)[0] - v(eln)[0]) * 1000
let qedge_pc = (qa2 - qa1) * 1e12
let qper_mv = ((qa2 - qa1) - (qa1 - qa0)) / 2 / offset_mv
let cin_pf = qper_mv / 2 * 1e15
let code_used = floor(abs(offset_mv) / (3 * 700 / 202) + 0.5)
set qedge = $&qedge_pc
set codeused = $&code_used
set qper = $&qper_mv
set cin = $&cin_pf

* one LSB of CSIGN high, no offset
* The step is signed: a positive step cancels a positive electrode offset.
alterparam offset_on = 0
alterparam code_run = 1
reset
tran 0.2u 0.65m 0 2u
let qdiff = (v(qp) - v(qn)) * 10n
meas tran qb0 find qdiff at=0.45m
meas tran qb1 find qdiff at=0.55m
meas tran qb2 find qdiff at=0.65m
let dac_step_mv = -((qb2 - qb1) - (qb1 - qb0)) / 2 / $qper
meas tran vcm_v avg v(vcm) from=0.45m to=0.65m

* print the figures
echo "code = $codeused"
echo "qedge_pc = $qedge"
echo "cin_pf = $cin"
echo "dac_step_mv = $&dac_step_mv"
.endc

.end
