* a transistor without its junction areas
.subckt blk_a A B VSS
XM1 A B VSS VSS sky130_fd_pr__pfet_01v8 W=2 L=1
.ends blk_a
.subckt pemca_channel A B VSS
Xa1 A B VSS blk_a
.ends pemca_channel
