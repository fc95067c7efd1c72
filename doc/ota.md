# OTA and bias

`pemca_ota` is a fully differential folded-cascode OTA. A PMOS input pair with a PMOS tail from VDD
folds into NMOS sinks, long NMOS cascodes lift the signal to the outputs, and cascoded PMOS loads
close the output branches. Two PMOS sense pairs compare each output with VCM and steer a small
share of the sink current, which holds the output common mode near VCM. A 0.5 pF MIM capacitor
on each output (the sense node of the CMFB) sets the common-mode loop below the folding-node pole.

`pemca_bias` makes every bias voltage of the OTA from the 1.0 uA that the channel sinks at IBIAS,
and VPR for the pseudo-resistors from a replica unit. When you pull EN low, the IBIAS diode is
opened, the bench current is dumped to VSS, VBN and VBNC go to VSS, VBP and VBPC go to VDD, and
the OTA and the bias draw no current.

The input pair and the CMFB sense pairs are short (0.25 and 0.18 um) because their gates sit at
VCM = 0.7 V. The pfet_01v8 threshold is high at ss and 0 C, and longer devices would leave the
tails no room at 1.62 V. Every PMOS whose gate sits at VCM follows this rule.

The CMFB sense pairs take their gates from two extra ports, SENP and SENN, placed at the end of the
port list. The channel ties them to OUTP and OUTN. They are separate so that the loop testbench can
open the common-mode loop between the outputs and the sense pairs, where the whole CMFB loop passes.

## Ports

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCM | in | 0.7 V reference for the output common mode |
| VBP, VBPC, VBNC, VBN | in | bias voltages from `pemca_bias` |
| INP, INN | in | inputs at VCM |
| OUTP, OUTN | out | OUTP - OUTN follows +(INP - INN) |
| SENP, SENN | in | CMFB sense inputs, tied to OUTP and OUTN in the channel |
| EN (bias) | in | static enable, high = on |
| IBIAS (bias) | in | 1.0 uA sunk into an NMOS diode |
| VPR (bias) | out | gate bias of the pseudo-resistors |

## Devices

| Device | Size (um) | Current | Reason |
|---|---|---|---|
| tail | 640/4, nf 32 | 34 uA | 16 bias units, low VSD saturation, long L against flicker |
| input pair | 8 x 800/0.25, nf 80, each side | 17 uA | short L for headroom at VCM, 1600 um2 of gate for flicker, 9 pF of input capacitance |
| folding sinks | 24 fingers of 2/20 | 24 uA | 0.3 V overdrive keeps their gm and noise low; fingers equal to the IBIAS diode track it over the corners |
| control sinks | 4/8 | 0 to 4 uA, about 2 uA | a small share keeps the CMFB loop slow enough |
| NMOS cascodes | 128/8, nf 16 | 8 uA | long L for 80 dB of gain |
| PMOS loads | 160/4, nf 8 | 8 uA | same density as the tail, large area for flicker |
| PMOS cascodes | 40/0.5, nf 4 | 8 uA | weak inversion, little headroom needed |
| CMFB tails | 120/4, nf 4 | 6 uA each | OTA total within 65 uA |
| CMFB sense pairs | 100/0.18, nf 10 | 3 uA | gates at VCM, so short |
| CMFB diodes | 12/8 | 6 uA | mirror a third of the sense current into the control sinks |
| compensation | 16 x 16 MIM, each output | | 0.5 pF for 60 degrees of common-mode margin |
| IBIAS diode | 2/20 | 1 uA | the unit finger of the folding sinks |
| VBP diode | 40/4, nf 2 | 2 uA | unit of every PMOS current source |
| VBNC, VBPC | self-cascode diodes | 2 uA each | folding node near 0.35 V, load VSD near 0.25 V |
| VPR chain | 8/8 fingers, ratios 25, 35, 14 | 1.2 uA to 98 pA | equal fingers keep the ratio over the corners |
| replica | 6/0.18 | 98 pA | the pseudo-resistor unit, source and n-well at VCM |

The replica in `pemca_bias` must stay the same device as each pseudo-resistor unit in
`pemca_cnet` (6/0.18 um, n-well on the VCM terminal, gate at VPR). Rb = Ut/I0 holds only for a
matched unit, so change both together.

The VPR current is divided by counts of identical 8/8 um fingers. The kit scales its corner
threshold shift with the device width, so a ratio built from unequal widths spread I0 by 1.7
times over the corners.

## Measured figures

The loop figures (phase margins, crossovers, tail and output common mode) come from the loop testbench
of `signoff run signoff/pemca.toml`, with the real feedback network, the extracted chopper quads held in
phase 1, the low-pass filter and 2 pF at each output. The other rows come from design-time ngspice decks
of the OTA and bias alone, on the schematic, with inputs at VCM, a 0.3 pF load on each output and the
corner's supply and temperature. Those decks ran before the folding sinks were split into fingers and
the CMFB diodes narrowed to 12/8, and they are not kept in the project, so the channel's testbenches
are the reference for every figure that the specification judges.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| differential phase margin (deg) | 126.2 | 127.4 | 125.5 | 128.8 | 128.5 |
| differential crossover (MHz) | 0.40 | 0.42 | 0.37 | 0.41 | 0.34 |
| common-mode phase margin (deg) | 66.6 | 67.0 | 68.7 | 65.0 | 69.4 |
| common-mode crossover (MHz) | 1.62 | 1.71 | 1.42 | 1.79 | 1.39 |
| tail source-drain voltage (mV) | 519 | 238 | 406 | 670 | 838 |
| tail current (uA) | 34.2 | 34.6 | 34.6 | 33.9 | 33.7 |
| open-loop gain A0 (dB) | 80.2 | 79.5 | 78.1 | 80.0 | 80.1 |
| gain-bandwidth, at 1 MHz (MHz) | 55.6 | 57.6 | 50.1 | 54.4 | 51.6 |
| input capacitance a side (pF) | 9.1 | 8.9 | 8.8 | 8.9 | 9.0 |
| input noise at 5 kHz (nV/rtHz) | 18.0 | 16.9 | 18.3 | 18.8 | 19.6 |
| input noise at 100 kHz (nV/rtHz) | 13.1 | 12.1 | 14.1 | 13.1 | 14.7 |
| output common mode (mV) | 705 | 726 | 719 | 689 | 669 |
| OTA current (uA) | 63.9 | 64.6 | 64.6 | 63.2 | 62.9 |
| bias current, IBIAS excluded (uA) | 7.6 | 7.6 | 7.6 | 7.5 | 7.5 |

The noise rows are .noise estimates of the OTA alone, referred to the differential input. They
miss the 10 nV/rtHz that the noise budget gives the OTA at 5 kHz. The input pair runs at a gm/Id
near 21 per volt, so its thermal noise alone is near 8 nV/rtHz, and the folding sinks and PMOS
loads add to it. A larger input pair would raise the input capacitance above 9 pF.
A0 at ss_hot is 1.9 dB short of 80 dB, where the drain conductance of the 0.25 um input pair
loads the folding node.

With the switches held in phase 1, the first 1 Mohm resistor of the low-pass filter loads the
OTA output. The differential loop gain then falls to about 8 dB between 3 kHz and 300 kHz, so
the closed-loop gain of this static picture is well below Cin/Cfb. The chopped channel sees the
filter through the output chopper, and the tone testbench gives its real gain.
