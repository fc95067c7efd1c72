* two blocks and a top that uses one of them twice
.subckt blk_a A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; plate
.ends blk_a
.subckt blk_b A VSS
XR1 A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=529
.ends blk_b
.subckt pemca_channel A B VSS
Xa1 A B VSS blk_a
Xa2 B A VSS blk_a
Xb A VSS blk_b
C1 A VSS 10f
.ends pemca_channel
