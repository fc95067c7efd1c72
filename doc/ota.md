# OTA and bias

`pemca_ota` is a fully differential folded-cascode OTA. A PMOS input pair with a PMOS tail from VDD
folds into NMOS sinks, long NMOS cascodes lift the signal to the outputs, and cascoded PMOS loads
close the output branches. Two PMOS sense pairs compare each output with VCM and steer a small
share of the sink current, which holds the output common mode near VCM. A 1.06 pF MIM capacitor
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
| tail | 980/4, nf 49 | 53 uA | 49 fingers of the VBP diode's finger, low VSD saturation, long L against flicker; the current sets the thermal noise of the pair and of the sinks |
| input pair | 8 x 800/0.25, nf 80, each side | 26.5 uA | short L for headroom at VCM, 1600 um2 of gate for flicker, 9 pF of input capacitance |
| folding sinks | 33 fingers of 2/20 | 33 uA | 0.3 V overdrive keeps their gm and noise low; fingers equal to the IBIAS diode track it over the corners |
| control sinks | 4/8 | 0 to 4 uA, about 2 uA | a small share keeps the CMFB loop slow enough |
| NMOS cascodes | 128/8, nf 16 | 8 uA | long L for 80 dB of gain |
| PMOS loads | 160/4, nf 8 | 8 uA | same density as the tail, large area for flicker |
| PMOS cascodes | 40/0.5, nf 4 | 8 uA | weak inversion, little headroom needed |
| CMFB tails | 120/4, nf 4 | 6 uA each | |
| CMFB sense pairs | 100/0.18, nf 10 | 3 uA | gates at VCM, so short |
| CMFB diodes | 12/8 | 6 uA | mirror a third of the sense current into the control sinks |
| compensation | 23 x 23 MIM, each output | | 1.06 pF for 60 degrees of differential margin with the leads off, and of common-mode margin |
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

The loop figures (phase margins, crossovers, tail and output common mode) come from
`signoff sim signoff/pemca.toml loop --corner CORNER`, with the real feedback network, the extracted
chopper quads held in phase 1, the low-pass filter and 2 pF at each output. The open-loop gain, the
unity-gain frequency of the single-pole fit and the input capacitance come from the held-node runs of
`signoff sim signoff/pemca.toml model --corner CORNER`, with the OTA loaded by its feedback network and
output quad and its inputs at VCM. The input capacitance there includes the wiring and pseudo-resistors on
the OTA inputs. All are schematic figures of the OTA and bias.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| differential phase margin (deg) | 132.2 | 127.0 | 130.3 | 133.2 | 133.0 |
| differential crossover (MHz) | 0.84 | 1.18 | 0.93 | 0.77 | 0.59 |
| common-mode phase margin (deg) | 75.8 | 77.9 | 77.7 | 74.2 | 77.1 |
| common-mode crossover (MHz) | 0.92 | 0.90 | 0.79 | 1.03 | 0.83 |
| tail source-drain voltage (mV) | 498 | 215 | 383 | 650 | 818 |
| tail current (uA) | 52.4 | 52.8 | 52.9 | 51.9 | 51.6 |
| output common mode (mV) | 721 | 746 | 741 | 700 | 676 |
| CMFB control current, each side (uA) | 2.22 | 2.56 | 2.48 | 1.92 | 1.67 |
| open-loop gain A0 (dB) | 80.7 | 81.5 | 81.3 | 79.2 | 78.1 |
| unity-gain frequency, single-pole fit at 100 kHz (MHz) | 44.6 | 40.8 | 39.0 | 49.6 | 45.6 |
| OTA input node capacitance beside Cin and Cfb, a side (pF) | 6.88 | 6.72 | 6.98 | 6.83 | 7.07 |

A0 falls to 78.1 dB at ff_hot, where the drain conductance of the 0.25 um input pair loads the folding
node. The tail's source-drain voltage of 215 mV at ss_cold is the narrowest headroom of the OTA.

With the switches held in phase 1, the first 1 Mohm resistor of the low-pass filter loads the
OTA output. The differential loop gain then falls to about 8 dB between 3 kHz and 300 kHz, so
the closed-loop gain of this static picture is well below Cin/Cfb. The chopped channel sees the
filter through the output chopper, and the tone testbench gives its real gain.
