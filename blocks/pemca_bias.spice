* PEMCA bias

.subckt pemca_bias VDD VSS EN IBIAS VCM VBP VBPC VBNC VBN VPR

* enable
Xeninvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeninvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xenable VBN EN IBIAS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; opens the IBIAS diode when EN is low
Xdump IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; takes the bench current while disabled, so IBIAS stays near VSS

* IBIAS diode, VBN
Xdiodebn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same L and density as the folding sinks
Xoffbn VBN enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBP diode
Xmirrorbp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2 uA
Xdiodebp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  ; unit for the tail, loads and CMFB tails
Xoffbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBNC self-cascode
* The lower device runs in triode and sets the folding node near 0.35 V, so the sinks stay
* saturated with 0.3 V of overdrive and the NMOS cascodes keep 0.3 V at ss_hot.
Xsourcebnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  ; 2 uA
Xdiodebnc VBNC VBNC nbc VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; density of the NMOS cascodes
Xtriodebnc nbc VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=9 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets the folding node voltage
Xoffbnc VBNC enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBPC self-cascode
Xsinkbpc VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2 uA
Xdiodebpc VBPC VBPC pbc VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; density of the PMOS cascodes
Xtriodebpc pbc VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; leaves the loads about 0.25 V
Xoffbpc VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPR current, 1.2 uA divided by 25 x 35 x 14
* Every ratio is a count of identical 8/8 fingers. Unequal widths would scale the kit's
* corner threshold shift differently and spread I0 over the corners by 1.7 times.
Xsourcepr VPRa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 1.2 uA
Xdiodepr1 VPRa VPRa VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=8 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5
Xmirrorpr1 VPRb VPRa VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 48 nA
Xdiodepr2 VPRb VPRb VDD VDD sky130_fd_pr__pfet_01v8 W=280 L=8 nf=35 ad=41.76 as=41.76 pd=298.4 ps=298.4
Xmirrorpr2 VPRc VPRb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 1.5 nA
Xdiodepr3 VPRc VPRc VSS VSS sky130_fd_pr__nfet_01v8 W=112 L=8 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
Xsinkpr VPR VPRc VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; I0 = 98 pA at tt

* pseudo-resistor replica
* It must stay the same device as each pseudo-resistor unit in pemca_cnet (6/0.18, n-well on
* the VCM terminal), because Rb = Ut/I0 holds only for a matched unit.
Xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends pemca_bias
