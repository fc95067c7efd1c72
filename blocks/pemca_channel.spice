* PEMCA channel

.subckt pemca_channel VDD VSS EN CLK IBIAS VCM INP INN OUTP OUTN

* clock generator
Xclk VDD VSS EN CLK P1 P1B P2 P2B pemca_clkgen

* input chopper, capacitor network and OTA
Xchin VDD VSS P1 P1B P2 P2B INP INN CP CN pemca_chop
Xcnet VDD VSS VCM VPR CP CN GP GN OP ON pemca_cnet
Xota VDD VSS VCM VBP VBPC VBNC VBN GP GN OP ON OP ON pemca_ota

* output chopper and low-pass filter
Xchout VDD VSS P1 P1B P2 P2B OP ON DP DN pemca_chop
Xlpf VSS DP DN OUTP OUTN pemca_lpf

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
Cwvpr VPR VSS 30f
Cwvbp VBP VSS 30f
Cwvbpc VBPC VSS 30f
Cwvbnc VBNC VSS 30f
Cwvbn VBN VSS 30f

* clock routes to both quads
* About 200 um of met2 to each quad at 0.1 fF/um, outside the drawn cells.
Cwp1 P1 VSS 40f
Cwp1b P1B VSS 40f
Cwp2 P2 VSS 40f
Cwp2b P2B VSS 40f

.ends pemca_channel
