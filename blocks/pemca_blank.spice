* PEMCA blanking pulse

.subckt pemca_blank VDD VSS CLK VBN BLK BLKB

* Buffer the bench clock
* Same input stage as the clock generator, so both see the CLK edge at the same threshold
XI0N clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0P clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI1N clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1P clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Ramp after the rising edge
* The plate is precharged to VDD while CLK is low and discharged by a sink of eight IBIAS diode
* fingers in series, about 120 nA, once CLK is high. The window is C (VDD - Vth)/I, about 8 us,
* and both ramps share one design, so the two windows match. The sink runs all the time, so the
* stack has no node that floats while the precharge device holds the plate at VDD.
XPRr rampr clkd VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; overrides the 120 nA sink by far
XKr0 rampr VBN sr1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2/160 as eight series fingers of the 2/20 IBIAS diode
XKr1 sr1 VBN sr2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr2 sr2 VBN sr3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr3 sr3 VBN sr4 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr4 sr4 VBN sr5 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr5 sr5 VBN sr6 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr6 sr6 VBN sr7 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKr7 sr7 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCr0 rampr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; four units, 0.82 pF
XCr1 rampr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr2 rampr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr3 rampr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Ramp after the falling edge
XPRf rampf clkb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKf0 rampf VBN sf1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf1 sf1 VBN sf2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf2 sf2 VBN sf3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf3 sf3 VBN sf4 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf4 sf4 VBN sf5 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf5 sf5 VBN sf6 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf6 sf6 VBN sf7 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKf7 sf7 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCf0 rampf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf1 rampf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf2 rampf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf3 rampf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Square up both ramps
* L=2 in the first inverter limits the crowbar current while the slow ramp crosses its threshold
XQr0N dr rampr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQr0P dr rampr VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQr1N er dr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQr1P er dr VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQf0N df rampf VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQf0P df rampf VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQf1N ef df VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQf1P ef df VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BLK = clkd er + clkb ef, as a multiplexer of two transmission gates
* A window is open while its clock phase is high and its ramp has not yet crossed. The other
* window closed about 93 us earlier, so the two never hand over and BLK has no glitch. Every node
* is driven by a conducting device at all times: the series nodes of a complex gate would float
* between edges.
XMrN blkm clkd er VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes er while CLK is high
XMrP blkm clkb er VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfN blkm clkb ef VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes ef while CLK is low
XMfP blkm clkd ef VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBN BLKB blkm VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBP BLKB blkm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BLK driver
* Eight minimum switch gates load each line, a few fF
XO1N BLK BLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1P BLK BLKB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends pemca_blank
