# Electrode offset servo

The channel passes DC with a gain of 100, so a DC offset between the electrodes must be removed ahead of the
OTA. The input chopper sits ahead of Cin, and an electrode offset Ve therefore reaches GP and GN as a charge
step of Cin Ve on every chopper edge. The servo cancels that step with an equal and opposite one from MIM
units on GP and GN whose far plates switch on the same edges. A coarse DAC takes the offset in steps of
about 10.4 mV, and a fine loop takes the rest and holds the output's DC at the input offset of its own
amplifier.

```
 OUTP, OUTN --R_int-->[ integrator, C_int ]-- SP, SN --[third quad]-- FP, FN --R-- 2 units on GP, GN
 CSIGN, C4..C0, P1, P2 --[pemca_dac]-- DP4..DP0, DN4..DN0 --R-- 3 x 2^k units on GP, GN
```

## Coarse DAC

`pemca_dac` holds the switches and their logic, and the units sit in the array of `pemca_cnet`, because
they must match Cin. Bit k has 3 x 2^k units of 10 x 10 um on each of GP and GN, 93 units a side in all.
For CSIGN high, the far plates of the selected groups on GP sit at VSS in phase 1 and at VCM otherwise,
and those on GN sit at VSS in phase 2 and at VCM otherwise. CSIGN low swaps the phases. Units whose bit is 0
hold VCM, and so does every unit in the dead time. One step is 3 x VCM/202 of electrode offset, 10.4 mV at
every corner, because the units and Cin are the same device.

Each far-plate group reaches its units through a res_high_po whose R C is 460 ns, the time constant with
which Cin charges from 10 kohm electrodes through the input switch. A group switched straight onto its
units would put its whole charge on GP while the electrode charge still flows, and the OTA output would
hit its rails on every edge (see `doc/design_notes.md`). The fine units get the same resistor. A capacitive
electrode delivers its charge far faster than 460 ns, so no timing matches every electrode, and the
blanking of Rb and Rf (below) makes the steps harmless. With the blanking in place the resistors were kept,
because without them the 10 kohm case missed its output DC at tt (`doc/design_notes.md`, "DAC timing").

| Device | Size | Reason |
|---|---|---|
| units | 3 x 2^k of cap_mim_m3_1 10 x 10 um a side and bit | the same unit as Cin, so one step is an exact count |
| switch to VSS | NMOS 0.42 um x 2^k / 0.15 um | every group settles with about the same switch time constant |
| gate to VCM | NMOS and PMOS, as the switch to VSS, 0.84 um for bit 0 | an NMOS alone passes 0.7 V poorly at ss_cold, and a 0.42 um gate settled in 70 ns |
| phase select | NAND-NAND of CSIGN, its complement, P1 and P2 | every plate returns to VCM while both phases are low |
| far-plate resistor | res_high_po, w 0.69 um, 98 to 1575 um, 2362 um for the fine units | R C = 460 ns for every group |

## Fine loop

`pemca_dsl` is an active-RC integrator of the filtered output. R_int is a string of 64 current-defined
pseudo-resistor units a side, the same 6/0.18 um unit as Rb and Rf, whose gates sit at VPI from four
replica units at VCM fed about 92 pA each. C_int is 13 MIM units of 30 x 30 um a side. A fully
differential two-stage amplifier, with an NMOS input pair of 96/8 um a side and common-source outputs,
holds the summing nodes. Its outputs SP and SN drive 2 MIM units on each of GP and GN through a third
`pemca_chop` quad, so the chopped gain from SP - SN to the output is Cdsl/Cfb, and the high-pass corner of
the channel is f_HP = (Cdsl/Cfb)/(2 pi R_int C_int), about 0.26 Hz at tt.

The amplifier is not chopped. A quad at its summing nodes turned the charge injection mismatch of its
switches into -44 to +40 fA over 10 mismatch samples at tt, which R_int makes into up to 1.1 mV of output
DC. Unchopped, its offset reaches the output once, as the channel's input offset times 100, and its flicker
noise reaches the input divided by Cin/Cdsl = 101. The 9 pF on each output keeps the charge that each
chopper edge of the third quad draws from the outputs from pushing the summing nodes out of the pair's
linear range.

The output common mode is sensed by a 4 Mohm res_high_po and two MIM units from each output, and an NMOS
pair compares it with VCM and feeds the difference into the input pair's tail. A weak detector on the
sensed common mode pulls both driver gates down while it is below about 0.5 V. Without it, outputs that start low pull both summing nodes down through C_int, the NMOS pair turns
off, and the integrator stays latched.

FAST high adds four 25 nA fingers to the replica current, which lowers R_int 530 to 690 times, so the loop
settles in milliseconds. The fingers never switch off: with FAST low they are steered into four dummy units
of the replica's size, also from VCM, so the channel draws the same current from VCM in both states. The
coarse DAC's charge follows VCM, which comes through 10 kohm, and the 2.9 mV that the switched fingers moved
it by was 1.2 mV at the input at +300 mV. FAST acts on R_int alone. Rb and Rf keep their current, because with them 30 times
lower the fine loop lost its control of the output at +300 mV (see `doc/design_notes.md`).

## Blanking of Rb and Rf

Every chopper edge moves Cin Ve onto GP and GN, and the DAC's units move their own charge against it. The
two never arrive at exactly the same time, because the electrode sets when its charge arrives: through
10 kohm and the input switch in about 460 ns, from an electrode capacitance within tens of nanoseconds.
The OTA outputs therefore step by up to about 0.5 V for a few microseconds on every edge, or hit their
rails. A step does no harm as long as GP and GN keep their charge, because the edge then settles to the
state that the charges set. The pseudo-resistors do not keep it: a unit conducts exponentially for one sign
of the step and hardly at all for the other, so the steps pump the OTA inputs' common mode and the fine
loop's error.

`pemca_blank` opens Rf at the OTA outputs and Rb at VCM for a window after each edge of CLK, so no
pseudo-resistor sees the steps. Each edge starts a ramp: a plate of four MIM units, precharged to VDD while
its half of the clock is low, is discharged by eight 2/20 um IBIAS diode fingers in series (about 120 nA)
once it is high; the sink runs all the time, and the precharge device overrides it. The window lasts until
the ramp crosses the threshold of the next inverter, 7.8 to 8.4 us over the corners, and a multiplexer of
two transmission gates, switched by the clock, passes the squared ramp of the current half period to the
inverters that drive BLK and BLKB. No node of the cell is left undriven between edges. The cell
takes CLK from the pin, not from the drawn clock generator, and opens the switches 4 to 10 ns before the
entering phase crosses VDD/2. Each switch is a minimum transmission gate in `pemca_cnet`, at the end of
each Rf string on the OTA output and at the source and well of each Rb unit on VCM. Rb and Rf conduct
about 92 % of the time, so their mean values rise by about 9 %, which the model testbench accounts for.

| Device | Size | Reason |
|---|---|---|
| ramp plate | 4 units of cap_mim_m3_1 10 x 10 um an edge | 0.82 pF over 120 nA gives about 8 us from VDD to the threshold |
| ramp sink | eight 2/20 um NMOS in series at VBN an edge | 2/160 um, one eighth of the IBIAS diode's current, from the same finger |
| first inverter on a ramp | 0.42/2 and 0.84/2 um | long, to limit the crowbar current while the slow ramp crosses |
| blanking switch | NMOS and PMOS 0.42/0.15 um | minimum, so the open end takes little charge |
| multiplexer gates | NMOS and PMOS 0.42/0.15 um | minimum, each drives one inverter's gate |

The window must outlast the step at every corner with both electrode models and stay short against the
100 us half period; the rows `blank_window_rise` and `blank_window_fall` hold it within 4 to 10 us, and
`blank_lead_rise` and `blank_lead_fall` hold the opening at least 1 ns ahead of the entering phase
(`benches/blank.sp`).

## Ports

| Cell | Ports |
|---|---|
| `pemca_dac` | VDD VSS VCM P1 P2 CSIGN C4 C3 C2 C1 C0 DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 |
| `pemca_dsl` | VDD VSS VCM VBN FAST OUTP OUTN SP SN |
| `pemca_cnet` | VDD VSS VCM VPR CP CN GP GN OP ON DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 FP FN BLK BLKB |
| `pemca_blank` | VDD VSS CLK VBN BLK BLKB |

VBN is the gate of the 2/20 um IBIAS diode in `pemca_bias`, so the integrator is off while EN is low. With
EN low the ramps never discharge, and Rb and Rf stay open while CLK is high. Testbenches that use
`pemca_cnet` without the channel tie BLK to VSS and BLKB to VDD, which closes the switches.

## Block figures

The figures below are the block figures that the model testbench measures at each corner from the
schematic of the servo blocks, in the CI run of commit c76f428 (`signoff run signoff/pemca.toml`, bench
`model`). R_int comes from the current into the integrator at 1 Hz, C_int from its output, the amplifier's
gain and unity-gain frequency from a single-pole fit at 1 mHz and 5 kHz, the DAC step from the current of
all 93 DAC units into a held GP at 5 kHz, and the margins and corner from the loop gain of these figures with
the filter and the droop of Rf.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| R_int, FAST low (Gohm) | 26.1 | 30.2 | 26.1 | 26.5 | 20.2 |
| R_int, FAST high (Mohm) | 38.4 | 52.9 | 37.9 | 42.7 | 38.3 |
| C_int (pF) | 23.6 | 26.5 | 26.5 | 20.9 | 20.9 |
| integrator amplifier gain (dB) | 76.7 | 77.2 | 77.0 | 76.4 | 76.1 |
| integrator amplifier unity-gain frequency (kHz) | 90.8 | 84.4 | 70.4 | 114.6 | 94.6 |
| one DAC step (fF a side) | 618 | 702 | 702 | 540 | 540 |
| electrode offset of one DAC step (mV) | 10.39 | 10.39 | 10.39 | 10.39 | 10.39 |
| high-pass corner, FAST low (Hz) | 0.260 | 0.200 | 0.232 | 0.290 | 0.381 |
| crossover, FAST high (Hz) | 167 | 109 | 149 | 172 | 191 |
| phase margin, FAST low (deg) | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| phase margin, FAST high (deg) | 82.6 | 84.0 | 81.6 | 84.2 | 83.3 |

The integrator testbench alone (`signoff sim benches/records.toml dsl --corner CORNER`, schematic) was run
before the common-mode sense became resistive. It gave an output swing of 629 to 642 mV a side with at least
60 dB of gain, 3.1 to 3.2 uA of supply, and an amplifier input offset over 10 mismatch samples of at most
714 uV at tt, 706 uV at ss_cold and 730 uV at ff_hot (ss_hot and ff_cold not run over mismatch). It has not
been rerun since. The DAC testbench (`benches/dac.sp`, row `dac_step`) drives the electrodes with an offset
at code zero and then one LSB with CSIGN high and no offset, each for 0.65 ms, and compares the charge into
held OTA inputs over one edge of each phase. One step read 10.396 mV at every corner
(`signoff sim signoff/pemca.toml dac`, schematic), and a DAC whose select takes the wrong sign reads it
negative.
