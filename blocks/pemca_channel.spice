* PEMCA channel

.subckt pemca_channel VDD VSS EN CLK IBIAS VCM INP INN OUTP OUTN FAST CSIGN C4 C3 C2 C1 C0

* clock generator and the blanking pulse of Rb and Rf
Xclk VDD VSS EN CLK P1 P1B P2 P2B pemca_clkgen
Xblank VDD VSS CLK VBN BLK BLKB pemca_blank

* input chopper, capacitor network and OTA
Xchin VDD VSS P1 P1B P2 P2B INP INN CP CN pemca_chop
Xcnet VDD VSS VCM VPR CP CN GP GN OP ON DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 FP FN BLK BLKB pemca_cnet
Xota VDD VSS VCM VBP VBPC VBNC VBN GP GN OP ON OP ON pemca_ota

* output chopper and low-pass filter
Xchout VDD VSS P1 P1B P2 P2B OP ON DP DN pemca_chop
Xlpf VSS DP DN OUTP OUTN pemca_lpf

* electrode offset servo: coarse DAC, fine integrator and its quad onto the fine units
Xdac VDD VSS VCM P1 P2 CSIGN C4 C3 C2 C1 C0 DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 pemca_dac
Xdsl VDD VSS VCM VBN FAST OUTP OUTN SP SN pemca_dsl
Xchds VDD VSS P1 P1B P2 P2B SP SN FP FN pemca_chop

* bias
Xbias VDD VSS EN IBIAS VCM VBP VBPC VBNC VBN VPR pemca_bias

* estimated wire loads
* Routes of about 150 um on met2 at 0.15 fF/um, doubled for the neighbours.
Cwcp CP VSS 45f
Cwcn CN VSS 45f
Cwop OP VSS 45f
Cwon ON VSS 45f
Cwdp DP VSS 30f
Cwdn DN VSS 30f
Cwsp SP VSS 30f
Cwsn SN VSS 30f
Cwfp FP VSS 30f
Cwfn FN VSS 30f
Cwvpr VPR VSS 30f
Cwvbp VBP VSS 30f
Cwvbpc VBPC VSS 30f
Cwvbnc VBNC VSS 30f
Cwvbn VBN VSS 30f
Cwblk BLK VSS 30f
Cwblkb BLKB VSS 30f

* clock routes to the three quads and the DAC's phase inputs
* About 200 um of met2 to each quad at 0.1 fF/um, outside the drawn cells.
Cwp1 P1 VSS 60f
Cwp1b P1B VSS 60f
Cwp2 P2 VSS 60f
Cwp2b P2B VSS 60f

.ends pemca_channel
