* PEMCA chopper quad

.subckt pemca_chop VDD VSS P1 P1B P2 P2B AP AN BP BN

* Straight pair on phase 1
* NMOS 8/0.15 alone carries the switch at 0.7 V, 1.0 kohm at ss, 1.62 V and 0 C, because
* the source at 0.7 V lifts its threshold (5/0.15 gives 1.8 kohm there)
* PMOS of the same width cancels the NMOS gate overlap feedthrough when both edges meet
* Junctions of one contacted 0.29 um diffusion strip a side
XN1 AP P1 BP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XP1 AP P1B BP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XN2 AN P1 BN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XP2 AN P1B BN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* Crossed pair on phase 2, identical devices
XN3 AP P2 BN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XP3 AP P2B BN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XN4 AN P2 BP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XP4 AN P2B BP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.ends pemca_chop
