* a device size that does not read as a number
.subckt blk_a A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2u2 L=1 ad=0.58 as=0.58
.ends blk_a
.subckt pemca_channel A B VSS
Xa1 A B VSS blk_a
.ends pemca_channel
