* PEMCA folded-cascode OTA

* SENP and SENN are the CMFB sense inputs, tied to OUTP and OUTN at the level above. They are
* separate ports so that the loop testbench can open the common-mode loop there.
.subckt pemca_ota VDD VSS VCM VBP VBPC VBNC VBN INP INN OUTP OUTN SENP SENN

* tail
Xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=980 L=4 nf=49 ad=142.1 as=145.0 pd=980.0 ps=1000.0  ; 49 fingers of the 1 uA VBP diode finger give 53 uA, raised from 34 uA for the thermal noise of the pair and the sinks; L=4 for low flicker

* input pair
Xinp0 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8  ; L at most 0.25 leaves the tail 0.25 V at ss_cold, and 8 x 800/0.25 gives 1600 um2 of gate against flicker; more adds input capacitance beyond 9 pF
Xinp1 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp2 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp3 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp4 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp5 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp6 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinp7 foldn INP tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn0 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8  ; same as the other side
Xinn1 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn2 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn3 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn4 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn5 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn6 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
Xinn7 foldp INN tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8

* folding sinks
XsinkP0 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 33 uA as 33 fingers of the 2/20 bias diode, so that the kit's narrow-width shift cancels at every corner
XsinkP1 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP2 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP3 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP4 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP5 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP6 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP7 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP8 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP9 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP10 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP11 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP12 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP13 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP14 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP15 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP16 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP17 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP18 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP19 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP20 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP21 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP22 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP23 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP24 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP25 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP26 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP27 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP28 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP29 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP30 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP31 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkP32 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN0 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN1 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN2 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN3 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN4 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN5 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN6 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN7 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN8 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN9 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN10 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN11 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN12 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN13 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN14 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN15 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN16 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN17 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN18 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN19 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN20 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN21 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN22 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN23 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN24 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN25 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN26 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN27 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN28 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN29 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN30 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN31 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsinkN32 foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XctlP foldp CMC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 2 uA a side, 0 to 4 uA in range; a larger share speeds up the CMFB loop
XctlN foldn CMC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
XcascNP OUTP VBNC foldp VSS sky130_fd_pr__nfet_01v8 W=128 L=8 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2  ; long L for 80 dB, 0.3 V across it at ss_hot
XcascNN OUTN VBNC foldn VSS sky130_fd_pr__nfet_01v8 W=128 L=8 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* PMOS cascoded loads
XloadP midp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9  ; 8 uA, same density as the tail; large area for flicker
XloadN midn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XcascPP OUTP VBPC midp VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; weak inversion, 0.6 V of room at ss_cold
XcascPN OUTN VBPC midn VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CMFB tails
* Two PMOS pairs compare each output with VCM. CMC rises with the output common mode and
* pulls it back down through the control sinks.
XtailA tailA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=4 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7  ; 6 uA each
XtailB tailB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=4 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7

* CMFB sense pairs
XsenseAP cmx SENP tailA tailA sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  ; short, because its gate sits at VCM
XsenseAR CMC VCM tailA tailA sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XsenseBN cmx SENN tailB tailB sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XsenseBR CMC VCM tailB tailB sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* CMFB compensation on the outputs
XcompP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23  ; 1.06 pF keeps 60 degrees of differential margin with the leads off and the CMFB crossover below the folding-node pole
XcompN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* CMFB diode loads
Xdiodex cmx cmx VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; balances the other diode
Xdiodey CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 6 uA sets 2 uA in each control sink, which centres the output common mode over the corners

.ends pemca_ota
